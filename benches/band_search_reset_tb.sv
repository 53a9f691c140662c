`timescale 1ps / 1fs

// Reset test: every output of the band search must be known from reset on.
module band_search_reset_tb;
  localparam real T_REF_PS = 25000.0;   // 40 MHz
  localparam real T_VCO_PS = 1000.0;    // 1 GHz

  logic ref_clk = 1'b0, vco_clk = 1'b0, rst_n = 1'bx, start = 1'bx;
  logic ref_running = 1'b0, vco_running = 1'b0;
  logic [9:0]  window_cycles = 'x;
  logic [7:0]  settle_cycles = 'x;
  logic [15:0] target = 'x;
  logic b1, b0, hold, done;
  logic [15:0] count;
  int unknowns = 0, samples = 0, failures = 0;

  always #(T_REF_PS / 2 * 1ps) if (ref_running) ref_clk = ~ref_clk;
  always #(T_VCO_PS / 2 * 1ps) if (vco_running) vco_clk = ~vco_clk;

  band_search dut (
      .ref_clk(ref_clk), .rst_n(rst_n), .start(start), .vco_clk(vco_clk),
      .window_cycles(window_cycles), .settle_cycles(settle_cycles), .target(target),
      .b1(b1), .b0(b0), .hold(hold), .done(done), .count(count));

  // OUTPUT CHECK
  task automatic check(input string when);
    int found;
    found = 0;
    if ($isunknown(b1))    found++;
    if ($isunknown(b0))    found++;
    if ($isunknown(hold))  found++;
    if ($isunknown(done))  found++;
    if ($isunknown(count)) found++;
    samples++;
    if (found > 0) begin
      unknowns += found;
      $display("UNKNOWN %0s at %0t: b1 %b b0 %b hold %b done %b count %h", when, $time, b1, b0, hold,
               done, count);
    end
  endtask

  task automatic cycles(input int n, input string when);
    repeat (n) begin
      @(negedge ref_clk);
      check(when);
    end
  endtask

  initial begin
    // reset with no clock and every input unknown
    #1ps rst_n = 1'b0;
    #10ns check("reset, no clocks, inputs unknown");

    // clocks start under reset
    window_cycles = 10'd16;
    settle_cycles = 8'd2;
    target = 16'd20;
    start = 1'b0;
    ref_running = 1'b1;
    vco_running = 1'b1;
    cycles(8, "reset, clocks running");

    // release, idle
    rst_n = 1'b1;
    cycles(16, "after release");

    // reset in the middle of a search, away from any edge
    start = 1'b1;
    cycles(1, "start");
    start = 1'b0;
    cycles(20, "searching");
    #3ns rst_n = 1'b0;
    #1ns check("reset asserted mid-search");
    cycles(4, "reset mid-search");
    rst_n = 1'b1;
    cycles(8, "after second release");

    // VCO stopped: the search must still end, with every output known
    vco_running = 1'b0;
    start = 1'b1;
    cycles(1, "start, VCO stopped");
    start = 1'b0;
    cycles(3 * (16 + 2 + 70), "searching, VCO stopped");
    if (!done || hold || count !== '0) begin
      failures++;
      $display("FAIL: search with the VCO stopped: done %b hold %b count %0d", done, hold, count);
    end

    $display("reset test: %0d samples of 5 outputs", samples);
    $display("reset_unknowns = %0d", unknowns);
    $display("stopped_failures = %0d", failures);
    $finish;
  end
endmodule
