// Counts prescaled clock edges while the reference domain's window is open.
module band_counter #(
    parameter int WIDTH = 16
) (
    input  logic             pclk,
    input  logic             rst_n,    // already released on pclk
    input  logic             window,   // reference domain, a flop output
    output logic             active,   // the window as this domain saw it
    output logic [WIDTH-1:0] count     // steady while active is low
);
  logic active_d;

  band_sync window_sync (.clk(pclk), .rst_n(rst_n), .d(window), .q(active));

  // The first edge that sees the window loads 1, so the count is the number of edges with
  // the window open. It saturates rather than wrap, so a runaway VCO still reads fast.
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      active_d <= 1'b0;
      count    <= '0;
    end else begin
      active_d <= active;
      if (active && !active_d)  count <= 1;
      else if (active && ~&count) count <= count + 1'b1;
    end
endmodule
