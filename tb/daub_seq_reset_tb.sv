// ==========================================================================================
// daub_seq_reset_tb.sv  sequencer outputs after reset with unknown inputs
// ==========================================================================================
`timescale 1ns / 1ps

module daub_seq_reset_tb;

  localparam int PERIOD_NS = 1000;
  localparam int HOLD      = 3;     // clocks in reset
  localparam int WATCH     = 20;    // clocks watched after release
  localparam int OUTPUTS   = 14;    // output bits

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic       flag;
  logic       en, test, busy, done, serial_out, serial_valid;
  logic [3:0] code, result;

  int samples         = 0;
  int unknown_outputs = 0;

  daub_seq dut (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  task automatic sample_outputs(input string when);
    logic [OUTPUTS-1:0] outputs;
    outputs = {en, test, code, busy, done, serial_out, serial_valid, result};
    samples = samples + 1;
    for (int i = 0; i < OUTPUTS; i++)
      if ($isunknown(outputs[i])) begin
        unknown_outputs = unknown_outputs + 1;
        if (unknown_outputs <= 20) $display("UNKNOWN %s at %0d ns: outputs = %b", when, $time, outputs);
      end
  endtask

  // Reset with start at X and flag at X or Z, then release with start low. flag stays unknown,
  // as a DAUB still held by its own power-on reset would leave it.
  task automatic reset_and_watch(input string when, input logic flag_level);
    start = 1'bx;
    flag  = flag_level;
    rst_n = 1'b0;
    #1;
    sample_outputs({when, ", reset asserted"});
    repeat (HOLD) begin
      @(negedge clk);
      sample_outputs({when, ", in reset"});
    end
    start = 1'b0;
    rst_n = 1'b1;
    repeat (WATCH) begin
      @(negedge clk);
      sample_outputs({when, ", after release"});
    end
  endtask

  initial begin
    // power-up: every register unknown until rst_n falls
    #(PERIOD_NS / 4);
    reset_and_watch("power-up", 1'bz);

    // in the middle of a search, flag known until reset
    flag  = 1'b1;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (5) @(negedge clk);
    #(PERIOD_NS / 4);
    reset_and_watch("mid-search", 1'bx);

    // while shifting out
    flag  = 1'b0;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (7) @(negedge clk);
    reset_and_watch("shift-out", 1'bz);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
