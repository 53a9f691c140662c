`timescale 1ps / 1fs

// Real-number model of the VCO. Band b's settled period is
//   T = N * C_b * V_eff,b / I + T0_b,   I = K * (I0 + G * Vctrl)
// where I is the starving current, K times the V-to-I converter's output. The frequency follows
// its settled value f_s = 1/T through first-order settling, one time constant after a control
// change and another after a band change:
//   f(t) = f_s - D_ctrl * exp(-(t - t_ctrl) / tau_ctrl) - D_band * exp(-(t - t_band) / tau_band)
// A change of control at t_ctrl adds the step of f_s that it makes (at the band before) to what is
// left of D_ctrl then; a band change at t_band adds its step (at the control after) to D_band. EN's
// rise starts the model settled: the VCO's own start-up is the settle rows' business, not the
// model's.
// The figures come from the tune bench of one corner, in a file of "name = value" lines named by
// +hagvco_params=FILE: g_ua_per_v and i0_ua (V-to-I), ceff_b{b}_ff, veff_b{b}_v and t0_b{b}_ns for
// each band, and tau_ctrl_ns and tau_band_ns.
module hagvco_model (
    input  real  vctrl,         // V
    input  logic en,
    input  logic b1,
    input  logic b0,
    output logic out,
    output real  f_hz,          // Hz, the frequency now (updated at each edge and each change)
    output real  f_settled_hz   // Hz, f_s of the present inputs
);
  // DRAWN CONSTANTS
  localparam int  N = 5;      // stages
  localparam real K = 8.0;    // starver to ICTL ratio

  // FITTED FIGURES
  real g, i0;                 // A/V, A
  real c_eff[4], v_eff[4];    // F, V
  real t0[4];                 // s
  real tau_ctrl, tau_band;    // s
  bit  loaded = 0;

  function automatic real period(input real control, input int band);
    real current;
    current = K * (i0 + g * control);
    if (current <= 0.0) return 0.0;
    return N * c_eff[band] * v_eff[band] / current + t0[band];
  endfunction

  // the settled frequency, f_s; a stopped VCO reads 0
  function automatic real law(input real control, input int band);
    real t;
    t = period(control, band);
    return (t > 0.0) ? 1.0 / t : 0.0;
  endfunction

  // PARAMETER FILE
  // the figures in the order of the reader's flags
  function automatic string figure_name(input int k);
    case (k)
      0: return "g_ua_per_v";   1: return "i0_ua";
      2: return "ceff_b0_ff";   3: return "ceff_b1_ff";   4: return "ceff_b2_ff";  5: return "ceff_b3_ff";
      6: return "veff_b0_v";    7: return "veff_b1_v";    8: return "veff_b2_v";   9: return "veff_b3_v";
      10: return "t0_b0_ns";    11: return "t0_b1_ns";    12: return "t0_b2_ns";   13: return "t0_b3_ns";
      14: return "tau_ctrl_ns"; 15: return "tau_band_ns";
      default: return "?";
    endcase
  endfunction

  task automatic load();
    string path;
    reg [8*64-1:0] name, rest;
    reg [8*256-1:0] line;
    reg [7:0] lead;
    real value;
    integer fd, found;
    reg [15:0] seen;
    string missing;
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
        "g_ua_per_v":  begin g = value * 1e-6;          seen[0] = 1; end
        "i0_ua":       begin i0 = value * 1e-6;         seen[1] = 1; end
        "ceff_b0_ff":  begin c_eff[0] = value * 1e-15;  seen[2] = 1; end
        "ceff_b1_ff":  begin c_eff[1] = value * 1e-15;  seen[3] = 1; end
        "ceff_b2_ff":  begin c_eff[2] = value * 1e-15;  seen[4] = 1; end
        "ceff_b3_ff":  begin c_eff[3] = value * 1e-15;  seen[5] = 1; end
        "veff_b0_v":   begin v_eff[0] = value;          seen[6] = 1; end
        "veff_b1_v":   begin v_eff[1] = value;          seen[7] = 1; end
        "veff_b2_v":   begin v_eff[2] = value;          seen[8] = 1; end
        "veff_b3_v":   begin v_eff[3] = value;          seen[9] = 1; end
        "t0_b0_ns":    begin t0[0] = value * 1e-9;      seen[10] = 1; end
        "t0_b1_ns":    begin t0[1] = value * 1e-9;      seen[11] = 1; end
        "t0_b2_ns":    begin t0[2] = value * 1e-9;      seen[12] = 1; end
        "t0_b3_ns":    begin t0[3] = value * 1e-9;      seen[13] = 1; end
        "tau_ctrl_ns": begin tau_ctrl = value * 1e-9;   seen[14] = 1; end
        "tau_band_ns": begin tau_band = value * 1e-9;   seen[15] = 1; end
        default: ;
      endcase
    end
    $fclose(fd);
    if (!(&seen)) begin
      missing = "";
      for (int k = 0; k < 16; k++) if (!seen[k]) missing = {missing, " ", figure_name(k)};
      $fatal(1, "hagvco_model: %0s lacks figures:%0s", path, missing);
    end
    if (!(tau_ctrl > 0.0 && tau_band > 0.0))
      $fatal(1, "hagvco_model: %0s: time constants %g and %g s must be positive", path, tau_ctrl, tau_band);
    loaded = 1;
  endtask

  // SETTLING
  real     d_ctrl = 0.0, d_band = 0.0;  // Hz, what f lacks of f_s at t_ctrl and t_band
  real     t_ctrl = 0.0, t_band = 0.0;  // s
  real     control_was = 0.0;           // inputs as the last change left them
  int      band_was = 0;
  bit      running = 0;                 // enabled and loaded at the last change

  function real now_s();
    return $realtime * 1e-12;
  endfunction

  // f(t) by the equation above; never below zero
  function real frequency_at(input real t);
    real f;
    f = f_settled_hz;
    if (d_ctrl != 0.0) f = f - d_ctrl * $exp(-(t - t_ctrl) / tau_ctrl);
    if (d_band != 0.0) f = f - d_band * $exp(-(t - t_band) / tau_band);
    return (f > 0.0) ? f : 0.0;
  endfunction

  function real frequency_now();
    return running ? frequency_at(now_s()) : 0.0;
  endfunction

  event changed;

  // a change of the inputs: the jumps of f_s into D_ctrl and D_band
  task automatic update();
    real t, f_before, f_between, f_after;
    int band;
    t = now_s();
    band = {b1, b0};
    if (!(loaded && en)) begin
      running = 0;
      f_settled_hz = 0.0;
    end else if (!running) begin
      running = 1;
      d_ctrl = 0.0;
      d_band = 0.0;
      f_settled_hz = law(vctrl, band);
    end else begin
      f_before  = law(control_was, band_was);
      f_between = law(vctrl, band_was);
      f_after   = law(vctrl, band);
      if (vctrl != control_was) begin
        d_ctrl = d_ctrl * $exp(-(t - t_ctrl) / tau_ctrl) + (f_between - f_before);
        t_ctrl = t;
      end
      if (band != band_was) begin
        d_band = d_band * $exp(-(t - t_band) / tau_band) + (f_after - f_between);
        t_band = t;
      end
      f_settled_hz = f_after;
    end
    control_was = vctrl;
    band_was = band;
    f_hz = frequency_now();
    -> changed;
  endtask

  initial begin
    f_hz = 0.0;
    f_settled_hz = 0.0;
    load();
    update();
  end

  always @(vctrl or b1 or b0 or en) if (loaded) update();

  // OUTPUT
  // Each half period h is read from the frequency at its middle, f(t + h/2) = f(t) + f'(t) h/2,
  // with h = 1/(2 f(t)) and f'(t) = L_ctrl/tau_ctrl + L_band/tau_band from the two lags L now. A lag
  // 20 time constants old is left out (exp(-20) = 2e-9 of its step), which spares the exponentials.
  localparam real SETTLED_TAUS = 20.0;
  real t_edge, half, lag_ctrl, lag_band, f_middle;
  initial out = 1'b0;
  always begin
    if (d_ctrl != 0.0 || d_band != 0.0) begin
      t_edge = $realtime * 1e-12;
      if (d_ctrl != 0.0 && t_edge - t_ctrl > SETTLED_TAUS * tau_ctrl) d_ctrl = 0.0;
      if (d_band != 0.0 && t_edge - t_band > SETTLED_TAUS * tau_band) d_band = 0.0;
      lag_ctrl = (d_ctrl != 0.0) ? d_ctrl * $exp(-(t_edge - t_ctrl) / tau_ctrl) : 0.0;
      lag_band = (d_band != 0.0) ? d_band * $exp(-(t_edge - t_band) / tau_band) : 0.0;
      f_hz = running ? f_settled_hz - lag_ctrl - lag_band : 0.0;
      f_middle = f_hz + (lag_ctrl / tau_ctrl + lag_band / tau_band) * 0.25 / f_hz;
    end else begin
      f_hz = running ? f_settled_hz : 0.0;
      f_middle = f_hz;
    end
    if (f_hz > 0.0 && f_middle > 0.0) begin
      #(0.5e12 / f_middle * 1ps) out = ~out;
    end else begin
      f_hz = 0.0;
      out = 1'b0;
      @(changed);
    end
  end
endmodule
