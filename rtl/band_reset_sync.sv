// Reset for one clock domain: asserted at once, released on the domain's second edge.
module band_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);
  band_sync release_sync (.clk(clk), .rst_n(rst_n), .d(1'b1), .q(rst_sync_n));
endmodule
