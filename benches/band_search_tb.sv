`timescale 1ps / 1fs

// Band search around the VCO model: every target must end on the band whose count is nearest.
module band_search_tb;
  localparam real F_REF = 40e6;
  localparam real T_REF_PS = 1e12 / F_REF;
  localparam real V_MID = 0.30;       // control while the search holds it
  localparam real V_FREE = 0.42;      // control otherwise, so a window opened unheld reads wrong
  localparam int  SETTLE = 8;         // 200 ns, the settle rows' time from enable, a larger step than a band change
  localparam int  MAX_WINDOWS = 3;
  localparam int  MAX_TARGETS = 96;

  // BENCH STATE
  logic ref_clk = 1'b0, rst_n = 1'bx, start = 1'b0;
  logic [9:0]  window_cycles;
  logic [7:0]  settle_cycles = SETTLE;
  logic [15:0] target = '0;
  logic b1, b0, hold, done;
  logic [15:0] count;
  logic vco_out, ref_out;
  real  vctrl_ref = V_MID, f_dut, f_ref;
  logic [1:0] ref_code = 2'd0;
  int   window = 256;
  int   failures = 0, checks = 0, ties = 0, windows = 0;
  reg [8*16-1:0] corner;

  always #(T_REF_PS / 2 * 1ps) ref_clk = ~ref_clk;

  // DEVICES
  hagvco_model vco (
      .vctrl(hold ? V_MID : V_FREE), .en(1'b1), .b1(b1), .b0(b0), .out(vco_out), .f_hz(f_dut));

  // a second model, driven by the bench alone, gives the expected counts
  hagvco_model reference (
      .vctrl(vctrl_ref), .en(1'b1), .b1(ref_code[1]), .b0(ref_code[0]), .out(ref_out), .f_hz(f_ref));

  band_search dut (
      .ref_clk(ref_clk), .rst_n(rst_n), .start(start), .vco_clk(vco_out),
      .window_cycles(window_cycles), .settle_cycles(settle_cycles), .target(target),
      .b1(b1), .b0(b0), .hold(hold), .done(done), .count(count));

  logic [1:0] counted;                // the band of the last window

  always @(posedge dut.window) begin
    windows++;
    counted = {b1, b0};
  end

  // EXPECTED COUNTS
  function automatic real to_count(input real f_hz);
    return f_hz * window / (16.0 * F_REF);
  endfunction

  task automatic frequency(input real volts, input logic [1:0] code, output real f_hz);
    vctrl_ref = volts;
    ref_code  = code;
    #1ps;
    f_hz = f_ref;
  endtask

  real mid_count[4], low_count[4], high_count[4];

  task automatic characterise();
    real f;
    for (int b = 0; b < 4; b++) begin
      frequency(V_MID, b[1:0], f);  mid_count[b]  = to_count(f);
      frequency(0.15, b[1:0], f);   low_count[b]  = to_count(f);
      frequency(0.45, b[1:0], f);   high_count[b] = to_count(f);
      $display("band %0d: count %.1f at %.2f V (%.1f MHz), %.1f to %.1f over 0.15 to 0.45 V",
               b, mid_count[b], V_MID, mid_count[b] * 16.0 * F_REF / window / 1e6,
               low_count[b], high_count[b]);
      if (b > 0 && !(mid_count[b] < mid_count[b-1]))
        $fatal(1, "model figures: band %0d is not slower than band %0d", b, b - 1);
    end
  endtask

  // TARGETS
  int targets[MAX_TARGETS];
  int target_count = 0;

  task automatic add(input real value);
    int t;
    t = (value < 0.0) ? 0 : (value > 65535.0) ? 65535 : $rtoi(value + 0.5);
    if (target_count == MAX_TARGETS) $fatal(1, "too many targets");
    targets[target_count++] = t;
  endtask

  task automatic plan();
    real step, middle;
    add(0.0);
    add(65535.0);
    // beyond every band's reach
    add(0.8 * low_count[3]);
    add(1.2 * high_count[0]);
    for (int b = 0; b < 4; b++) begin
      add(mid_count[b] - 1.0);
      add(mid_count[b]);
      add(mid_count[b] + 1.0);
      add(low_count[b]);
      add(high_count[b]);
    end
    // the crossings between neighbours, where the nearest band changes
    for (int b = 0; b < 3; b++) begin
      middle = (mid_count[b] + mid_count[b+1]) / 2.0;
      for (int k = -3; k <= 3; k++) add(middle + k);
    end
    step = (1.5 * mid_count[0] - 0.5 * mid_count[3]) / 23.0;
    for (int k = 0; k < 24; k++) add(0.5 * mid_count[3] + k * step);
  endtask

  // CHECK ONE SEARCH
  // Each count is the window's edges counted whole, within one of its exact value, so two bands
  // closer than two counts to equally near are both accepted; such cases are counted as ties.
  task automatic search(input int goal);
    int nearest, got, limit, cycles, opened;
    real distance, best;
    target = goal[15:0];
    opened = windows;
    @(negedge ref_clk) start = 1'b1;
    @(negedge ref_clk) start = 1'b0;
    if (!hold || done) begin
      failures++;
      checks++;
      $display("FAIL %0s target %0d: no search started (hold %b done %b)", corner, goal, hold, done);
      return;
    end

    limit = MAX_WINDOWS * (window + SETTLE + 70) + 8;
    cycles = 0;
    while (!done && cycles < limit) begin
      @(negedge ref_clk);
      cycles++;
      if (!done && !hold) begin
        failures++;
        $display("FAIL %0s target %0d: hold low before done, cycle %0d", corner, goal, cycles);
        break;
      end
    end

    checks++;
    if (!done) begin
      failures++;
      $display("FAIL %0s target %0d: no done within %0d reference cycles", corner, goal, limit);
      return;
    end
    if (hold) begin
      failures++;
      $display("FAIL %0s target %0d: hold still high after done", corner, goal);
    end
    if (windows - opened > MAX_WINDOWS) begin
      failures++;
      $display("FAIL %0s target %0d: %0d windows", corner, goal, windows - opened);
    end

    // the last window's count against the model
    if ($itor(count) < mid_count[counted] - 1.0 || $itor(count) > mid_count[counted] + 1.0) begin
      failures++;
      $display("FAIL %0s target %0d: band %0d counted %0d, model %.1f", corner, goal, counted, count,
               mid_count[counted]);
    end

    nearest = 0;
    best = 1e9;
    for (int b = 0; b < 4; b++) begin
      distance = (mid_count[b] > goal) ? mid_count[b] - goal : goal - mid_count[b];
      if (distance < best) begin best = distance; nearest = b; end
    end
    got = {b1, b0};
    distance = (mid_count[got] > goal) ? mid_count[got] - goal : goal - mid_count[got];

    // a target that no band reaches at any control must end in the end band on its side
    if (goal < low_count[3] && got != 3 || goal > high_count[0] && got != 0) begin
      failures++;
      $display("FAIL %0s target %0d: out of reach, code %0d is not the end band", corner, goal, got);
    end else if (distance > best + 2.0) begin
      failures++;
      $display("FAIL %0s target %0d: code %0d (count %.1f), nearest %0d (count %.1f)",
               corner, goal, got, mid_count[got], nearest, mid_count[nearest]);
    end else if (got != nearest) begin
      ties++;
      $display("tie %0s target %0d: code %0d (count %.1f), nearest %0d (count %.1f)",
               corner, goal, got, mid_count[got], nearest, mid_count[nearest]);
    end
  endtask

  // RUN
  initial begin
    if (!$value$plusargs("corner=%s", corner)) corner = "model";
    void'($value$plusargs("window=%d", window));
    window_cycles = window[9:0];
    // a reset needs an edge, so it starts unknown
    #1ps rst_n = 1'b0;
    characterise();
    plan();

    repeat (4) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);

    for (int k = 0; k < target_count; k++) search(targets[k]);

    $display("%0s: %0d searches, %0d windows, %0d ties", corner, checks, windows, ties);
    $display("corner_failures = %0d", failures);
    $finish;
  end
endmodule
