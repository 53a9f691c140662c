// Reset for one clock domain: asserted at once, released on the domain's second edge.
module band_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);
  logic meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_sync_n, meta} <= 2'b00;
    else        {rst_sync_n, meta} <= {meta, 1'b1};
endmodule
