`timescale 1ps / 1fs

// Test bench of the model's settling (tests/test_model.py): band 0 at 0.15 V from the start, the
// control stepped to 0.45 V at 300 ns, band 3 switched in at 600 ns, both changed back at once at
// 900 ns. Prints the time of every rising edge in ps, "edge T", and the model's own figures at the
// end, "settled F_HZ".
module model_step_tb;
  real vctrl = 0.15, f_hz, f_settled;
  logic en = 1'b1, b1 = 1'b0, b0 = 1'b0;
  wire out;

  hagvco_model dut (.vctrl(vctrl), .en(en), .b1(b1), .b0(b0), .out(out), .f_hz(f_hz),
                    .f_settled_hz(f_settled));

  always @(posedge out) $display("edge %0.3f", $realtime);

  initial begin
    #300ns vctrl = 0.45;
    #300ns {b1, b0} = 2'd3;
    #300ns begin vctrl = 0.15; {b1, b0} = 2'd0; end
    #300ns $display("settled %0.6e", f_settled);
    $finish;
  end
endmodule
