// The band search as the closed-loop deck sees it through d_cosim: single-bit ports only; W, the
// settling and the target tied here (the search command sets them with iverilog -P).
`timescale 1ns/1ps
module search_top #(
    parameter int W = 32,
    parameter int SETTLE = 1,
    parameter int TARGET = 30
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic out,
    output logic b1,
    output logic b0,
    output logic hold,
    output logic done,
    output logic window,      // the reference domain's counting window
    output logic done_late    // the deck stops on this one, a reference cycle after done
);
    logic [15:0] count;

    band_search dut (
        .ref_clk(clk), .rst_n(rst_n), .start(start), .vco_clk(out),
        .window_cycles(W[9:0]), .settle_cycles(SETTLE[7:0]), .target(TARGET[15:0]),
        .b1(b1), .b0(b0), .hold(hold), .done(done), .count(count)
    );

    // REPORT
    assign window = dut.window;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) done_late <= 1'b0;
        else done_late <= done;

    always @(posedge done)
        $display("search_result code=%0d count=%0d target=%0d window=%0d at_ns=%0.3f",
                 {b1, b0}, count, TARGET, W, $realtime);
endmodule
