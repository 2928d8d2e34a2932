* ==========================================================================================
* seq.sp  sequencer around the model: trip code of a forced V_fb
* ==========================================================================================
* The run deck written by benches/seq.tcl puts the title, the corner, the cells, the parameter
* vforce, the fitted model as subcircuit daub and the sequencer's d_cosim model ahead of this.
*   time (us)   event
*   1.0         supplies up, the tester forces vforce on atest
*   1.2         rst_n released
*   2.5         start taken: en and test rise
*   4.5         first trial code
*   5.5-8.5     four decisions, one a clock
*   8.5-12.5    result shifted out, MSB first
.include benches/parts/vbn.spice
.include benches/parts/vref.spice

* ---- supplies, bias and reference ----
Vdd   vdd   0 pwl(0 0 1u {vdd})
Vrail vrail 0 pwl(0 0 1u {vrail})
Xvbn  vbn   0 daub_vbn_master
Xvref vref  0 daub_vref_src

* ---- tester: V_fb forced through 1 kOhm and the test switch; the sink is off ----
Vt    tf    0 pwl(0 0 1u {vforce})
Rt    tf    atest 1k
Cat   atest 0 1p
Cfb   vfb   0 100f

* ---- monitor and pin loads ----
Xd    vrail vdd vdd 0 vref vbn vfb atest en test code0 code1 code2 code3 flag por_n daub
Cflag flag  0 20f
Cporn por_n 0 20f

* ---- tester's clock, reset and start, with real edges ----
Vclk  clk   0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
Vrst  rst   0 pwl(0 0 1.2u 0 1.205u {vdd})
Vst   st    0 pwl(0 0 2.2u 0 2.205u {vdd} 3.2u {vdd} 3.205u 0)

* ---- sequencer: bridges in, Icarus, bridges out through 2 kOhm to the pins ----
Abr   [clk rst st flag] [d_clk d_rst d_start d_flag] to_logic
Aseq  [d_clk d_rst d_start d_flag]
+     [d_en d_test d_c3 d_c2 d_c1 d_c0 d_busy d_done d_serial d_valid d_r3 d_r2 d_r1 d_r0] sequencer
Aout  [d_en d_test d_c3 d_c2 d_c1 d_c0 d_busy d_done d_serial d_valid d_r3 d_r2 d_r1 d_r0]
+     [en_s test_s c3_s c2_s c1_s c0_s busy done serial valid r3 r2 r1 r0] to_pins
Ren   en_s   en    2k
Rtst  test_s test  2k
Rc0   c0_s   code0 2k
Rc1   c1_s   code1 2k
Rc2   c2_s   code2 2k
Rc3   c3_s   code3 2k
Cen   en     0 2f
Ctst  test   0 2f
Cc0   code0  0 2f
Cc1   code1  0 2f
Cc2   code2  0 2f
Cc3   code3  0 2f
* One threshold at vdd/2: between two thresholds the bridge gives an unknown level, which Verilog takes
* as a second clock edge.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2n fall_delay=2n
.model to_pins  dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n

* ngspice keeps no truncation error on the model's states, so it runs with 1 ns steps at most.
.control
save v(vdd) v(flag) v(busy) v(done) v(serial) v(valid) v(r3) v(r2) v(r1) v(r0)
tran 1n 14u 0 1n
let t_last = time[length(time)-1]
if t_last < 14e-6*0.999
  echo "seq: the transient stopped at $&t_last s, before 14e-6 s"
  quit 1
end
let half = maximum(v(vdd))/2

* ---- the search must have ended ----
meas tran done_end find v(done) at=13.5u > /dev/null
if done_end < half
  echo "seq: the sequencer did not finish"
  quit 1
end

* ---- parallel result, and the serial one read mid-bit ----
let code = 0
let serial_code = 0
let weight = 8
foreach bit r3 r2 r1 r0
  meas tran level find v($bit) at=13.5u > /dev/null
  if level > half
    let code = code + weight
  end
  let weight = weight/2
end
let weight = 8
foreach at 9u 10u 11u 12u
  meas tran valid_level find v(valid) at=$at > /dev/null
  meas tran serial_level find v(serial) at=$at > /dev/null
  if valid_level < half
    echo "seq: serial_valid low at $at"
    quit 1
  end
  if serial_level > half
    let serial_code = serial_code + weight
  end
  let weight = weight/2
end
if serial_code <> code
  echo "seq: serial result $&serial_code differs from the parallel $&code"
  quit 1
end
echo "code = $&code"
.endc
