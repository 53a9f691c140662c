// Divide-by-16 ripple prescaler clocked by the VCO output.
module band_prescaler (
    input  logic vco_clk,
    input  logic rst_n,   // asynchronous, both edges
    output logic pclk
);
  logic [3:0] stage;

  // Each stage toggles on the rise of the one before, so only the first flop sees 2 GHz.
  // Release is left asynchronous: a divider's phase is of no account, and the prescaled
  // domain holds its own reset for two of its edges after release.
  always_ff @(posedge vco_clk or negedge rst_n)
    if (!rst_n) stage[0] <= 1'b0;
    else        stage[0] <= ~stage[0];

  always_ff @(posedge stage[0] or negedge rst_n)
    if (!rst_n) stage[1] <= 1'b0;
    else        stage[1] <= ~stage[1];

  always_ff @(posedge stage[1] or negedge rst_n)
    if (!rst_n) stage[2] <= 1'b0;
    else        stage[2] <= ~stage[2];

  always_ff @(posedge stage[2] or negedge rst_n)
    if (!rst_n) stage[3] <= 1'b0;
    else        stage[3] <= ~stage[3];

  assign pclk = stage[3];
endmodule
