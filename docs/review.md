# Review status

The status of each finding of the design review (D1 to D10, and the second round R1 to R3; the
cases and fixes are tabled in `docs/design_review.rst`): the run that shows it, its figure, or
"not yet" and why. All figures are from the schematic; no layout is drawn yet.

Runs named below:

- **full run**: `signoff run signoff/hagvco.toml` at commit 9bd5630, all four corners, 8
  mismatch samples at tt.
- **block runs**: `signoff sim signoff/hagvco.toml BENCH --corner C --samples 0` at commit
  95aa319 (`vtoi_dc`, `ring_switch`, `ring_tune`); the V-to-I converter and the ring did not
  change after it.
- **slow ramp**: `make slowramp` (the regulator alone, `reg_slowramp`, at every corner) on the
  circuit of commit 9bd5630.

| finding | run | figure | status |
|---|---|---|---|
| D1 NMOS gain device in vtoi | block runs, `vtoi_dc` at ss_cold and ff_cold; full run, pm_vtoi rows | ICTL·R_V/VCTRL at 0.15, 0.30, 0.45 V: 0.994, 0.988, 0.987 at ss_cold and 0.998, 0.990, 0.989 at ff_cold; OTA output headroom 109, 168, 67 mV at ss_cold and 105, 164, 235 mV at ff_cold; pm_vtoi_low/high 63.9 to 78.7 deg over the corners | shown |
| D2 V_eff at slow and cold | block runs, `ring_tune` at tt and ss_cold; full run, coverage_high | V_eff of bands 0 to 3: 1.17, 1.23, 1.27, 1.30 V at tt and 1.71, 1.80, 1.87, 1.91 V at ss_cold, against the plan's 1.05 V; the fixed part of the period (fit 1/f = a/I + b, band 0) 0.93 ns at tt and 1.25 ns at ss_cold; coverage_high 498.3 MHz at ss_cold, 38% under 800 | shown, and not closed: coverage_high is in `signoff/pending`. The tune bench does not print veff_b0_v yet; `ring_tune` prints it for the ring alone |
| D3 start-up released on sensed bias current | full run, startup row; slow ramp | startup 0.20 to 0.43% over the corners, against 2%; slow ramp 0.11 to 0.33% (below) | shown |
| D4 regulator on with VDD, EN gates ICTL and OUT | full run, settle rows and func | settle_low at most 0.003%, settle_high at most 0.167% (ss_hot), against 1%; standby current with EN low 98 uA at tt, 81 to 115 uA over the corners | shown |
| D5 replica leg for the regulator's .ac | full run, pm_reg rows and loopstep | pm_reg_low/high 72.3 to 80.3 deg; overshoot on a 5 mV VREF step 0.004 to 0.074%, as a margin above 70 deg predicts | shown |
| D6 band switches R_on·Cu | block runs, `ring_switch` at tt and ss_cold; full run, supply rows with B and EN on the swept VDD | R_on·Cu 1.95 ps at tt (79.3 ohm, 24.6 fF) and 2.54 ps at ss_cold (93.8 ohm, 27.0 fF), against 3 ps; supply_b3 at most 0.060%, supply_b0 at most 0.114% | shown; the split of the supply error into rail, ICTL and switches is not printed yet |
| D7 supply budget | full run, supply rows | as D6 | shown with D6 |
| D8 model's characterisation loaded as the top | none | | not yet: the real-number model is not built (`model` in `signoff/pending`) |
| D9 phase noise with the bias chain's FM term | `pnoise` in the full run | no figure: the estimate is made at the 800 MHz point of the power search, which no band reaches at tt | not yet: waits on coverage_high; the bench prints the ISF and FM parts once it has a point |
| D10 CI time | full run; `func` alone | 2.3 min per simulated us alone, 7.8 inside the whole run; the spec check took 1940 s; simulated time per bench in the README | shown |
| R1 start-up from the zero-current state | full run, row startup_zero and fault `tests/faults/no_startup.patch` | startup_zero 0.54 to 1.00% (ss_hot), against 2%; the fault (start-up branch left out) makes startup_zero fail, and the faults check passed | fixed |
| R2 closed-loop band search with the transistor VCO | none | | not yet: the band search is not built (`closed_loop_search` in `signoff/pending`) |
| R3 settling figure hides a slow tail | full run, settle rows; `tests/test_benches.py::test_settle_slow_tail_is_not_averaged_away` | the figure is the largest single-period error from 200 ns after EN on; the settled ripple printed beside it is at most 0.0085%; on the review's case (1.5% low at 200 ns, 40 ns tail) the figure reads 1.26%, where a mean over the 8 periods from 200 ns reads 0.86% and passes | fixed |

## Slow ramp (D3)

The regulator alone, with a 0.2 mA ring load and VDD ramped from zero over 20 us; the rail against the reference 1 us after the
ramp, the time the rail reaches 99%, and IBIAS:

| corner | rail error (%) | rail at 99% after (us) | IBIAS (uA) |
|---|---|---|---|
| tt | 0.25 | 14.0 | 10.1 |
| ss_cold | 0.11 | 15.9 | 7.4 |
| ss_hot | 0.33 | 15.7 | 8.4 |
| ff_cold | 0.23 | 12.6 | 12.4 |

The rail reaches 99% while VDD is still rising (at tt VDD passes 0.84 V at 14 us), so the start-up
hands over to the loop with the supply, not after it.

## Found by these runs

The first full run (commit 95aa319) found two bench windows too short for the slow corners (tune
and supply at ss_cold and ss_hot gave no value) and settle_high at 1.87% at ss_hot: the rail's
recovery after the ring's start on EN. Both are fixed and described in `docs/design-notes.md`;
the full run at 9bd5630 is the one tabled above.
