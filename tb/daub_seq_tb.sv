// ==========================================================================================
// daub_seq_tb.sv  sequencer against a behavioural comparator
// ==========================================================================================
`timescale 1ns / 1ps

module daub_seq_tb;

  localparam int PERIOD_NS     = 1000;
  localparam int SETTLE_NS     = 800;    // code to flag near the threshold
  localparam int VALID_NS      = 1000;   // flag valid after enable
  localparam int DECIDED       = 6;      // start to the last decision
  localparam int SEARCH_CLOCKS = 10;     // start to done
  localparam int WATCHDOG      = 200000;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       flag  = 1'b0;
  logic       en, test, busy, done, serial_out, serial_valid;
  logic [3:0] code, result;

  int vfb_mv   = 0;
  int checks   = 0;
  int failures = 0;

  int unsigned edges         = 0;
  int          search_clocks = -1;

  daub_seq dut (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  always @(posedge clk) edges = edges + 1;

  // ==========================================================================================
  // Behavioural DAUB
  // ==========================================================================================
  // flag is X from any change of its inputs until the decision has settled, and for VALID_NS
  // after enable, so a decision taken too early shows up as an unknown code.
  int unsigned changes        = 0;
  logic        enabled        = 1'b0;
  time         enable_time    = 0;

  function automatic int threshold_mv(input logic [3:0] k);
    return 150 + 20 * k;
  endfunction

  task automatic settle(input int unsigned ticket, input time delay);
    #(delay);
    if (ticket == changes)
      flag = test ? logic'(vfb_mv < threshold_mv(code)) : 1'bx;
  endtask

  always @(en or test or code or vfb_mv) begin
    changes = changes + 1;
    if (en !== 1'b1) begin
      enabled = 1'b0;
      flag    = (en === 1'b0) ? 1'b0 : 1'bx;
    end else begin
      if (!enabled) enable_time = $time;
      enabled = 1'b1;
      flag    = 1'bx;
      fork
        settle(changes, (enable_time + VALID_NS > $time + SETTLE_NS) ? enable_time + VALID_NS - $time
                                                                    : SETTLE_NS);
      join_none
    end
  end

  // ==========================================================================================
  // Checks
  // ==========================================================================================
  task automatic expect_equal(input string what, input int n, input logic [3:0] got,
                              input logic [3:0] want);
    checks = checks + 1;
    if (got !== want) begin
      failures = failures + 1;
      if (failures <= 20)
        $display("FAIL V_fb %0d mV, clock %0d: %s = %0d, expected %0d", vfb_mv, n, what, got, want);
    end
  endtask

  // Trial code after clock n of a search that ends in code expected
  function automatic logic [3:0] trial_code(input int n, input logic [3:0] expected);
    int step;
    logic [3:0] decided_mask;
    if (n < 2 || n >= DECIDED) return 4'b0000;
    step         = n - 2;
    decided_mask = 4'b1111 << (4 - step);
    return (expected & decided_mask) | (4'b1000 >> step);
  endfunction

  // Every output after clock n, counted from the clock that takes start
  task automatic check_clock(input int n, input logic [3:0] expected);
    logic shifting;
    shifting = n >= DECIDED && n < SEARCH_CLOCKS;
    expect_equal("en",           n, en,           n < DECIDED);
    expect_equal("test",         n, test,         n < DECIDED);
    expect_equal("code",         n, code,         trial_code(n, expected));
    expect_equal("busy",         n, busy,         n < SEARCH_CLOCKS);
    expect_equal("done",         n, done,         n >= SEARCH_CLOCKS);
    expect_equal("serial_valid", n, serial_valid, shifting);
    expect_equal("serial_out",   n, serial_out,   shifting ? expected[DECIDED + 3 - n] : 1'b0);
    if (n >= DECIDED) expect_equal("result", n, result, expected);
  endtask

  // Rising edges from the one that set the first trial code to the one that loaded the result,
  // read from the outputs alone. Every search must take as many as the first.
  task automatic count_clocks(input int unsigned first_trial, input int unsigned last_decision);
    int clocks;
    checks = checks + 1;
    if (first_trial == 0 || last_decision == 0) begin
      failures = failures + 1;
      $display("FAIL V_fb %0d mV: no trial code or no result seen", vfb_mv);
      return;
    end
    clocks = last_decision - first_trial;
    if (search_clocks < 0) search_clocks = clocks;
    if (clocks != search_clocks) begin
      failures = failures + 1;
      $display("FAIL V_fb %0d mV: search took %0d clocks, the first took %0d", vfb_mv, clocks,
               search_clocks);
    end
  endtask

  task automatic check_idle(input logic [3:0] expected_result);
    expect_equal("en",           -1, en,           1'b0);
    expect_equal("test",         -1, test,         1'b0);
    expect_equal("code",         -1, code,         4'b0000);
    expect_equal("busy",         -1, busy,         1'b0);
    expect_equal("done",         -1, done,         1'b0);
    expect_equal("serial_out",   -1, serial_out,   1'b0);
    expect_equal("serial_valid", -1, serial_valid, 1'b0);
    expect_equal("result",       -1, result,       expected_result);
  endtask

  // One search from a negative clock edge; start is also pulsed after each clock n whose bit is
  // set in extra_starts, which a busy sequencer must ignore.
  task automatic run_search(input int vfb, input logic [3:0] expected,
                            input logic [15:0] extra_starts = 16'h0000);
    int unsigned first_trial   = 0;
    int unsigned last_decision = 0;
    vfb_mv = vfb;
    start  = 1'b1;
    @(negedge clk);
    start = 1'b0;
    for (int n = 0; n <= SEARCH_CLOCKS + 1; n++) begin
      check_clock(n, expected);
      if (first_trial == 0 && code !== 4'b0000) first_trial = edges;
      if (last_decision == 0 && serial_valid === 1'b1) last_decision = edges;
      start = extra_starts[n] && n < SEARCH_CLOCKS;
      @(negedge clk);
    end
    start = 1'b0;
    count_clocks(first_trial, last_decision);
  endtask

  // ==========================================================================================
  // Sequence
  // ==========================================================================================
  initial begin
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    check_idle(4'b0000);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check_idle(4'b0000);

    // below code 0's threshold
    run_search(0,   4'd0);
    run_search(100, 4'd0);
    run_search(149, 4'd0);

    // inside each code's step, near both edges and in the middle
    for (int k = 0; k < 16; k++) begin
      run_search(threshold_mv(k) + 1,  k);
      run_search(threshold_mv(k) + 10, k);
      run_search(threshold_mv(k) + 19, k);
    end

    // above code 15's threshold
    run_search(470,  4'd15);
    run_search(600,  4'd15);
    run_search(3300, 4'd15);

    // start while busy
    run_search(260, 4'd5,  16'b0000_0010_1000_1010);
    run_search(420, 4'd13, 16'b0000_0001_0010_0100);

    // reset in the middle of a search, then a clean search
    vfb_mv = 260;
    start  = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (5) @(negedge clk);
    #(PERIOD_NS / 4);
    rst_n = 1'b0;
    #1;
    check_idle(4'b0000);
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check_idle(4'b0000);
    run_search(420, 4'd13);
    run_search(260, 4'd5);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (search_clocks >= 0) $display("search_clocks = %0d", search_clocks);
    $finish;
  end

  initial begin
    repeat (WATCHDOG) @(posedge clk);
    $fatal(1, "watchdog: the bench did not finish within %0d clocks", WATCHDOG);
  end

endmodule
