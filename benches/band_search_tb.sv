`timescale 1ps / 1fs

// Band search around the VCO model: every target must end on the band whose count is nearest, and
// every window must open on a settled VCO.
//
// Part 1, the plan: 69 targets a run, each searched once, as the targets fall (a target whose two
// nearest bands are within two counts of equally near is a tie, counted, not a failure).
// Part 2, the start phase: each target at least MARGIN counts from every midpoint of two
// neighbouring bands' counts is searched REPEATS times, each from a random start time against the
// VCO's edges (the reference's low phase stretched by up to PAUSE_PS before the start, a fixed
// seed); every search must end on the nearest band. The target of 600 MHz itself is searched the
// same way and its outcomes printed; when it lies nearer a midpoint than MARGIN, a band other than
// the nearest counts as a tie.
// At every window's opening the VCO model must be within SETTLE_TOL of its settled frequency. The
// search runs with the least settle_cycles that the model's time constants allow for the bench's
// largest steps, so a search that waits less is seen.
module band_search_tb;
  localparam real F_REF = 40e6;
  localparam real T_REF_PS = 1e12 / F_REF;
  localparam real V_MID = 0.30;       // control while the search holds it
  localparam real V_FREE = 0.42;      // control otherwise, so a window opened unheld reads wrong
  localparam real SETTLE_TOL = 5e-4;  // a window opens within 0.05% of settled, the tune bench's accuracy
  localparam real REST_TOL = 1e-6;    // between searches the model settles at V_FREE to this
  localparam real MARGIN = 1.5;       // counts from every midpoint: two counts each within one of
                                      // exact cannot turn the comparison of their sum with 2 x target
  localparam real TARGET_MHZ = 600.0;
  localparam int  MAX_WINDOWS = 3;
  localparam int  MAX_TARGETS = 96;
  localparam int  MAX_ROBUST = 16;
  localparam int  PAUSE_PS = 100000;  // up to four reference cycles, over two prescaled periods of band 3
  localparam int  MAX_REPORTS = 20;   // failure lines printed a run

  // BENCH STATE
  logic ref_clk = 1'b0, rst_n = 1'bx, start = 1'b0;
  logic [9:0]  window_cycles;
  logic [7:0]  settle_cycles;
  logic [15:0] target = '0;
  logic b1, b0, hold, done;
  logic [15:0] count;
  logic vco_out;
  real  f_dut, f_dut_settled;
  int   window = 256;
  int   repeats = 20;
  int   seed = 1, first_seed;
  int   pause_ps = 0;
  int   failures = 0, checks = 0, ties = 0, windows = 0, unsettled = 0, reports = 0;
  real  worst_settle = 0.0;
  reg [8*16-1:0] corner;

  // the reference clock; a pause stretches one low phase
  always begin
    #(T_REF_PS / 2 * 1ps) ref_clk = ~ref_clk;
    if (!ref_clk && pause_ps > 0) begin
      #(pause_ps * 1ps);
      pause_ps = 0;
    end
  end

  // DEVICES
  hagvco_model vco (
      .vctrl(hold ? V_MID : V_FREE), .en(1'b1), .b1(b1), .b0(b0), .out(vco_out), .f_hz(f_dut),
      .f_settled_hz(f_dut_settled));

  band_search dut (
      .ref_clk(ref_clk), .rst_n(rst_n), .start(start), .vco_clk(vco_out),
      .window_cycles(window_cycles), .settle_cycles(settle_cycles), .target(target),
      .b1(b1), .b0(b0), .hold(hold), .done(done), .count(count));

  logic [1:0] counted;                // the band of the last window

  task automatic fail(input string what);
    failures++;
    if (reports++ < MAX_REPORTS) $display("FAIL %0s: %0s", corner, what);
  endtask

  // SETTLED AT EVERY WINDOW
  function automatic real settle_error();
    return (vco.frequency_now() - vco.f_settled_hz) / vco.f_settled_hz;
  endfunction

  // The VCO is read 1 ps after the window's edge, once the logic has made every change of that edge,
  // at the opening and again at the close, on the band that the window opened on.
  task automatic check_settled(input string when);
    real error;
    error = settle_error();
    if (error < 0.0) error = -error;
    if (error > worst_settle) worst_settle = error;
    if (!(error <= SETTLE_TOL)) begin
      unsettled++;
      fail($sformatf("window on band %0d %0s %.3f%% from settled (target %0d)", counted, when, 100.0 * error,
                     target));
    end
  endtask

  bit in_window = 0;                   // a window opened and not yet closed

  always @(posedge dut.window) begin
    windows++;
    #1ps;
    in_window = 1;
    counted = {b1, b0};
    check_settled("opened");
  end

  always @(negedge dut.window) if (in_window) begin
    #1ps;
    in_window = 0;
    if ({b1, b0} !== counted) fail($sformatf("band changed from %0d to %0d inside a window (target %0d)",
                                             counted, {b1, b0}, target));
    check_settled("closed");
  end

  // EXPECTED COUNTS
  function automatic real to_count(input real f_hz);
    return f_hz * window / (16.0 * F_REF);
  endfunction

  // the model's settled law gives the expected counts
  task automatic frequency(input real volts, input logic [1:0] code, output real f_hz);
    f_hz = vco.law(volts, code);
  endtask

  real mid_count[4], low_count[4], high_count[4], free_hz[4], mid_hz[4];

  task automatic characterise();
    real f;
    for (int b = 0; b < 4; b++) begin
      frequency(V_MID, b[1:0], f);  mid_count[b]  = to_count(f); mid_hz[b] = f;
      frequency(0.15, b[1:0], f);   low_count[b]  = to_count(f);
      frequency(0.45, b[1:0], f);   high_count[b] = to_count(f);
      frequency(V_FREE, b[1:0], f); free_hz[b] = f;
      $display("band %0d: count %.1f at %.2f V (%.1f MHz), %.1f to %.1f over 0.15 to 0.45 V",
               b, mid_count[b], V_MID, mid_count[b] * 16.0 * F_REF / window / 1e6,
               low_count[b], high_count[b]);
      if (b > 0 && !(mid_count[b] < mid_count[b-1]))
        $fatal(1, "model figures: band %0d is not slower than band %0d", b, b - 1);
    end
  endtask

  // SETTLING
  // The least time after which |Dc exp(-t/tau_ctrl) + Db exp(-t/tau_band)| <= SETTLE_TOL f_s.
  function automatic real settle_time(input real d_ctrl, input real d_band, input real f_s);
    real t;
    t = 0.0;
    while (!(((d_ctrl * $exp(-t / vco.tau_ctrl) + d_band * $exp(-t / vco.tau_band)) / f_s) <= SETTLE_TOL
             && ((d_ctrl * $exp(-t / vco.tau_ctrl) + d_band * $exp(-t / vco.tau_band)) / f_s) >= -SETTLE_TOL)) begin
      t += 0.1e-9;
      if (t > 10e-6) $fatal(1, "model figures: no settling within 10 us");
    end
    return t;
  endfunction

  // The bench's largest steps: at start, the control from V_FREE (settled there) to V_MID in the
  // last search's band, with that band to band 2; in a search, band 2 to 1 or 3, and 1 to 0, at
  // V_MID. settle_cycles + 1 reference cycles must cover the longest.
  task automatic choose_settle();
    real need, t;
    int cycles;
    need = 0.0;
    for (int b = 0; b < 4; b++) begin
      t = settle_time(mid_hz[b] - free_hz[b], mid_hz[2] - mid_hz[b], mid_hz[2]);
      if (t > need) need = t;
    end
    t = settle_time(0.0, mid_hz[1] - mid_hz[2], mid_hz[1]); if (t > need) need = t;
    t = settle_time(0.0, mid_hz[3] - mid_hz[2], mid_hz[3]); if (t > need) need = t;
    t = settle_time(0.0, mid_hz[0] - mid_hz[1], mid_hz[0]); if (t > need) need = t;
    cycles = $rtoi(need * F_REF - 1e-9) + 1;
    if (cycles < 1 || cycles > 256) $fatal(1, "model figures: settling of %.1f ns is out of the search's range", need * 1e9);
    settle_cycles = cycles - 1;
    $display("settling: tau_ctrl %.1f ns, tau_band %.1f ns; the longest step needs %.1f ns, settle_cycles %0d (%0d ns)",
             vco.tau_ctrl * 1e9, vco.tau_band * 1e9, need * 1e9, settle_cycles, cycles * 25);
  endtask

  // TARGETS
  int targets[MAX_TARGETS];
  int target_count = 0;

  function automatic int whole(input real value);
    return (value < 0.0) ? 0 : (value > 65535.0) ? 65535 : $rtoi(value + 0.5);
  endfunction

  task automatic add(input real value);
    if (target_count == MAX_TARGETS) $fatal(1, "too many targets");
    targets[target_count++] = whole(value);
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

  // counts from goal to the nearest midpoint of two neighbouring bands
  function automatic real margin_of(input int goal);
    real room, d;
    room = 1e9;
    for (int b = 0; b < 3; b++) begin
      d = goal - (mid_count[b] + mid_count[b+1]) / 2.0;
      if (d < 0.0) d = -d;
      if (d < room) room = d;
    end
    return room;
  endfunction

  function automatic int nearest_band(input int goal);
    int best_band;
    real best, d;
    best = 1e9;
    best_band = 0;
    for (int b = 0; b < 4; b++) begin
      d = (mid_count[b] > goal) ? mid_count[b] - goal : goal - mid_count[b];
      if (d < best) begin best = d; best_band = b; end
    end
    return best_band;
  endfunction

  // the hardest targets that keep the margin: the nearest whole counts either side of each
  // midpoint, and each band's own count where it keeps the margin
  int robust[MAX_ROBUST];
  int robust_count = 0;

  task automatic add_robust(input int goal);
    if (goal < 1 || margin_of(goal) < MARGIN - 1e-9) return;
    for (int k = 0; k < robust_count; k++) if (robust[k] == goal) return;
    if (robust_count == MAX_ROBUST) $fatal(1, "too many start-phase targets");
    robust[robust_count++] = goal;
  endtask

  task automatic plan_robust();
    real middle;
    for (int b = 0; b < 3; b++) begin
      middle = (mid_count[b] + mid_count[b+1]) / 2.0;
      add_robust($rtoi($ceil(middle + MARGIN - 1e-9)));
      add_robust($rtoi($floor(middle - MARGIN + 1e-9)));
    end
    for (int b = 0; b < 4; b++) add_robust(whole(mid_count[b]));
  endtask

  // ONE SEARCH
  // Returns the final code, or -1 when the search did not finish properly. Each count is the
  // window's edges counted whole, within one of its exact value.
  task automatic search(input int goal, output int got);
    int limit, cycles, opened;
    got = -1;
    target = goal[15:0];
    opened = windows;
    @(negedge ref_clk) start = 1'b1;
    @(negedge ref_clk) start = 1'b0;
    checks++;
    if (!hold || done) begin
      fail($sformatf("target %0d: no search started (hold %b done %b)", goal, hold, done));
      return;
    end

    limit = MAX_WINDOWS * (window + settle_cycles + 70) + 8;
    cycles = 0;
    while (!done && cycles < limit) begin
      @(negedge ref_clk);
      cycles++;
      if (!done && !hold) begin
        fail($sformatf("target %0d: hold low before done, cycle %0d", goal, cycles));
        break;
      end
    end

    if (!done) begin
      fail($sformatf("target %0d: no done within %0d reference cycles", goal, limit));
      return;
    end
    if (hold) fail($sformatf("target %0d: hold still high after done", goal));
    if (windows - opened > MAX_WINDOWS) fail($sformatf("target %0d: %0d windows", goal, windows - opened));

    // the last window's count against the model
    if ($itor(count) < mid_count[counted] - 1.0 || $itor(count) > mid_count[counted] + 1.0)
      fail($sformatf("target %0d: band %0d counted %0d, model %.1f", goal, counted, count, mid_count[counted]));

    if ((^{b1, b0}) === 1'bx) fail($sformatf("target %0d: code unknown", goal));
    else got = {b1, b0};
  endtask

  // between searches the control rests at V_FREE until the model has settled, so each start
  // makes the full step that choose_settle() allows for
  task automatic rest();
    real error;
    for (int k = 0; k < 400; k++) begin
      @(negedge ref_clk);
      error = settle_error();
      if (error <= REST_TOL && error >= -REST_TOL) return;
    end
    $fatal(1, "the model did not settle at V_FREE within 10 us");
  endtask

  // the plan's check of one search's code
  task automatic judge(input int goal, input int got);
    int nearest;
    real distance, best;
    if (got < 0) return;
    nearest = nearest_band(goal);
    best = (mid_count[nearest] > goal) ? mid_count[nearest] - goal : goal - mid_count[nearest];
    distance = (mid_count[got] > goal) ? mid_count[got] - goal : goal - mid_count[got];

    // a target that no band reaches at any control must end in the end band on its side
    if (goal < low_count[3] && got != 3 || goal > high_count[0] && got != 0)
      fail($sformatf("target %0d: out of reach, code %0d is not the end band", goal, got));
    else if (distance > best + 2.0)
      fail($sformatf("target %0d: code %0d (count %.1f), nearest %0d (count %.1f)", goal, got, mid_count[got],
                     nearest, mid_count[nearest]));
    else if (got != nearest) begin
      ties++;
      $display("tie %0s target %0d: code %0d (count %.1f), nearest %0d (count %.1f)",
               corner, goal, got, mid_count[got], nearest, mid_count[nearest]);
    end
  endtask

  // REPEATS searches of one target from random start phases; prints the outcomes
  int misses = 0, phase_searches = 0;

  task automatic phase_runs(input int goal, input bit must);
    int got, nearest;
    int ended[5];
    real room;
    nearest = nearest_band(goal);
    room = margin_of(goal);
    for (int k = 0; k < 5; k++) ended[k] = 0;
    for (int r = 0; r < repeats; r++) begin
      @(negedge ref_clk) pause_ps = $dist_uniform(seed, 0, PAUSE_PS - 1);
      search(goal, got);
      ended[(got < 0) ? 4 : got]++;
      phase_searches++;
      if (got >= 0 && got != nearest) begin
        if (must) begin
          misses++;
          fail($sformatf("start phase, target %0d: code %0d, nearest %0d", goal, got, nearest));
        end else ties++;
      end
      rest();
    end
    $display("start phase %0s target %0d (%.1f MHz, margin %.2f): %0d searches, bands 0/1/2/3 %0d/%0d/%0d/%0d, nearest %0d%0s",
             corner, goal, goal * 16.0 * F_REF / window / 1e6, room, repeats, ended[0], ended[1], ended[2],
             ended[3], nearest, must ? "" : " (inside the margin: others are ties)");
  endtask

  // RUN
  initial begin
    int got;
    int wanted;
    if (!$value$plusargs("corner=%s", corner)) corner = "model";
    void'($value$plusargs("window=%d", window));
    void'($value$plusargs("repeats=%d", repeats));
    void'($value$plusargs("seed=%d", seed));
    first_seed = seed;
    window_cycles = window[9:0];
    // a reset needs an edge, so it starts unknown
    #1ps rst_n = 1'b0;
    characterise();
    choose_settle();
    plan();
    plan_robust();

    repeat (4) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);

    // part 1: the plan
    for (int k = 0; k < target_count; k++) begin
      search(targets[k], got);
      judge(targets[k], got);
      rest();
    end

    // part 2: the start phase
    for (int k = 0; k < robust_count; k++) phase_runs(robust[k], 1'b1);
    wanted = whole(TARGET_MHZ * 1e6 * window / (16.0 * F_REF));
    if (margin_of(wanted) < MARGIN - 1e-9) phase_runs(wanted, 1'b0);

    $display("%0s: %0d searches, %0d windows, %0d ties, %0d of %0d start-phase searches off the nearest band, %0d windows unsettled (worst %.4f%%), seed %0d",
             corner, checks, windows, ties, misses, phase_searches, unsettled, 100.0 * worst_settle, first_seed);
    $display("corner_failures = %0d", failures);
    $finish;
  end
endmodule
