# ==========================================================================================
# daub_seq.sdc  sequencer constraints, 1 MHz with a 5 % derate
# ==========================================================================================
current_design daub_seq

set clk_period 1000.0
set io_delay   200.0
set flag_delay 800.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ---- tester inputs and DAUB's pins ----
set_input_delay  $io_delay -clock clk [get_ports {rst_n start}]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# flag answers the code set at the previous edge: ladder, comparator, down-shifter, deglitcher
set_input_delay $flag_delay -clock clk [get_ports flag]

# ---- derate ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05
