`timescale 1ps / 1fs

// Real-number model of the VCO. Band b's period is
//   T = N * C_b * V_eff,b / I + T0_b,   I = K * (I0 + G * Vctrl)
// where I is the starving current, K times the V-to-I converter's output. The figures come from
// the tune bench of one corner, in a file of "name = value" lines named by +hagvco_params=FILE:
// g_ua_per_v and i0_ua (V-to-I), and ceff_b{b}_ff, veff_b{b}_v and t0_b{b}_ns for each band.
module hagvco_model (
    input  real  vctrl,   // V
    input  logic en,
    input  logic b1,
    input  logic b0,
    output logic out,
    output real  f_hz
);
  // DRAWN CONSTANTS
  localparam int  N = 5;      // stages
  localparam real K = 8.0;    // starver to ICTL ratio

  // FITTED FIGURES
  real g, i0;                 // A/V, A
  real c_eff[4], v_eff[4];    // F, V
  real t0[4];                 // s
  bit  loaded = 0;

  function automatic real period(input real control, input int band);
    real current;
    current = K * (i0 + g * control);
    if (current <= 0.0) return 0.0;
    return N * c_eff[band] * v_eff[band] / current + t0[band];
  endfunction

  // PARAMETER FILE
  // "name = value" lines; a line that starts with # is a comment, a blank line is skipped.
  task automatic load();
    string path;
    reg [8*64-1:0] name, rest;
    reg [8*256-1:0] line;
    reg [7:0] lead;
    real value;
    integer fd, found;
    reg [13:0] seen;
    seen = 0;
    if (!$value$plusargs("hagvco_params=%s", path)) $fatal(1, "hagvco_model: no +hagvco_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "hagvco_model: cannot open %0s", path);
    while ($fgets(line, fd)) begin
      lead = 0;
      found = $sscanf(line, "%c", lead);
      if (lead == "#") continue;
      found = $sscanf(line, "%s = %f %s", name, value, rest);
      if (found != 2) begin
        if ($sscanf(line, "%s", name) == 1) $fatal(1, "hagvco_model: %0s: unreadable line: %0s", path, line);
        continue;
      end
      case (name)
        "g_ua_per_v": begin g = value * 1e-6;          seen[0] = 1; end
        "i0_ua":      begin i0 = value * 1e-6;         seen[1] = 1; end
        "ceff_b0_ff": begin c_eff[0] = value * 1e-15;  seen[2] = 1; end
        "ceff_b1_ff": begin c_eff[1] = value * 1e-15;  seen[3] = 1; end
        "ceff_b2_ff": begin c_eff[2] = value * 1e-15;  seen[4] = 1; end
        "ceff_b3_ff": begin c_eff[3] = value * 1e-15;  seen[5] = 1; end
        "veff_b0_v":  begin v_eff[0] = value;          seen[6] = 1; end
        "veff_b1_v":  begin v_eff[1] = value;          seen[7] = 1; end
        "veff_b2_v":  begin v_eff[2] = value;          seen[8] = 1; end
        "veff_b3_v":  begin v_eff[3] = value;          seen[9] = 1; end
        "t0_b0_ns":   begin t0[0] = value * 1e-9;      seen[10] = 1; end
        "t0_b1_ns":   begin t0[1] = value * 1e-9;      seen[11] = 1; end
        "t0_b2_ns":   begin t0[2] = value * 1e-9;      seen[12] = 1; end
        "t0_b3_ns":   begin t0[3] = value * 1e-9;      seen[13] = 1; end
        default: ;
      endcase
    end
    $fclose(fd);
    if (!(&seen)) $fatal(1, "hagvco_model: %0s lacks figures (found %b)", path, seen);
    loaded = 1;
  endtask

  initial load();

  // OUTPUT
  always @* f_hz = (loaded && en && period(vctrl, {b1, b0}) > 0.0) ? 1.0 / period(vctrl, {b1, b0}) : 0.0;

  initial out = 1'b0;
  always begin
    if (loaded && en && f_hz > 0.0) begin
      #(0.5e12 / f_hz * 1ps) out = ~out;
    end else begin
      out = 1'b0;
      @(en or b1 or b0 or vctrl or loaded);
    end
  end
endmodule
