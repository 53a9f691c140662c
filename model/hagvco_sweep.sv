`timescale 1ps / 1fs

// Model bench: every band at COUNT control points from +vlo to +vhi (V), each frequency measured
// from the model's rising edges once the model has settled. Prints one "band control_v f_hz" line
// a point.
module hagvco_sweep;
  localparam int SKIP = 3;       // edges let pass after settling
  localparam int PERIODS = 16;   // periods averaged
  localparam real TAUS = 20.0;   // settling after a change, in the longer time constant: exp(-20) = 2e-9

  real vctrl, vlo, vhi, first, hertz, wait_ps;
  logic en, b1, b0;
  wire out;
  real f_hz, f_settled;
  integer count, band, k, n;

  hagvco_model dut (.vctrl(vctrl), .en(en), .b1(b1), .b0(b0), .out(out), .f_hz(f_hz),
                    .f_settled_hz(f_settled));

  initial begin
    if (!$value$plusargs("vlo=%f", vlo) || !$value$plusargs("vhi=%f", vhi)
        || !$value$plusargs("count=%d", count))
      $fatal(1, "hagvco_sweep: needs +vlo=V +vhi=V +count=N");
    if (count < 2 || !(vhi > vlo)) $fatal(1, "hagvco_sweep: needs count >= 2 and vhi > vlo");
    en = 0; {b1, b0} = 0; vctrl = vlo;
    #1000;
    en = 1;
    for (band = 0; band < 4; band++) begin
      for (k = 0; k < count; k++) begin
        {b1, b0} = band[1:0];
        vctrl = vlo + (vhi - vlo) * k / (count - 1);
        wait_ps = TAUS * ((dut.tau_ctrl > dut.tau_band) ? dut.tau_ctrl : dut.tau_band) * 1e12;
        #(wait_ps * 1ps);
        for (n = 0; n < SKIP; n++) @(posedge out);
        first = $realtime;
        for (n = 0; n < PERIODS; n++) @(posedge out);
        hertz = PERIODS / (($realtime - first) * 1e-12);
        $display("%0d %0.6f %0.9e", band, vctrl, hertz);
      end
    end
    $finish;
  end
endmodule
