# Review status

The status of each finding of the design review (D1 to D10, the second round R1 to R3, A1 to A8
for the raised rail, and P1 to P8 and Q1 to Q5 from the review of the first release; the cases and
fixes are tabled in `doc/design_review.rst`): the run that shows it, its figure, or "not yet" and
why. The table just below holds the first release's figures; the review of that release and its
runs follow it. The ring and the level shifter are drawn; every row of the
full run simulates them extracted (capacitance only). Block runs use the schematic.

Runs named below:

- **full run** (in this first table): `.ci/run` on a clean clone of commit efb710d with an empty HOME (`make check`:
  the tests, the kit-rule script on both GDS, then `signoff run` on `signoff/hagvco.toml`,
  `signoff/lshift.toml` and `signoff/ring.toml`). All four corners, 8 mismatch samples at tt.
- **last full run**: the same on commit 53aef0a, with the model, the band search, its flow and
  the closed-loop search; every figure of the full run above came out the same, and it adds the
  model row (1.42 to 1.64%), the logic rows and closed_loop_search (code_err 0 at every corner).
- **regulator runs**: `signoff sim signoff/hagvco.toml BENCH --corner C --samples 0` at commit
  c801f65 for `reg_dc`, `reg_loop`, `reg_zero`, `reg_startup`, `reg_ripple`, `reg_slowramp` at
  every corner. The regulator did not change after it.
- **ring runs**: the same for `ring_tune`, `ring_switch`, `vtoi_dc`, `vtoi_loop` and `vtoi_en` at
  commit 0ac9d49, every corner. The ring then still carried its estimated wire loads (3 fF a stage
  node); the V-to-I converter did not change after it.
- **layout runs**: `signoff run signoff/ring.toml` and `signoff/lshift.toml` at commit 1d78850.
- **closed-loop runs**: `signoff sim signoff/hagvco.toml search --corner C --samples 0` at commit
  93a3b69 for each of the four corners, one at a time: the band search of `rtl/` (merged from its
  branch at 92db812) through d_cosim and Icarus on the whole VCO, extracted ring and level
  shifter, W = 32, target count 30 (600 MHz), control 0.30 V; beside it the four bands at 0.30 V.
  tt again at be5b968, after a second merge of that branch (rtl/ unchanged): the same figures.
- **crossings**: `make crossings` (each block's shortest bench at the four crossings of
  `signoff/crossings/crossings.toml`) at commit b0194e8, the ring with its estimated wire loads.

| finding | run | figure | status |
|---|---|---|---|
| D1 NMOS gain device in vtoi | ring runs, `vtoi_dc`; full run, pm_vtoi rows | ICTL·R_V/VCTRL at 0.15, 0.30, 0.45 V: 0.992, 0.987, 0.987 at ss_cold and 0.996, 0.988, 0.988 at ff_cold; OTA headroom at 0.45 V 67 mV at ss_cold and 208 mV at ff_cold; pm_vtoi_low/high 65.4 to 79.2 deg over the corners | shown |
| D2 the swing the ring charges | full run, tune at every corner | fixed part b of band 0 0.54 ns at tt, 0.62 at ss_cold, 0.68 at ss_hot, 0.44 at ff_cold (target 0.45 at the slow corners, missed); V_eff of band 0 (8·a/(5·C_eff), the slope's share alone) 0.43, 0.64, 0.48, 0.36 V; coverage_high 831.4 MHz at ss_cold, 3.9% over 800 | shown; b over its target, the row met |
| D3 start-up released on sensed bias current | full run, startup row; regulator runs, slow ramp | startup 0.05 to 0.19% over the corners, against 2%; slow ramp 0.07 to 0.22% | shown |
| D4 regulator on with VDD, EN gates ICTL and OUT | full run, settle rows and func | settle_low at most 0.137% (ss_cold), settle_high at most 0.113% (ss_cold), against 1%; standby current with EN low 91 uA at tt, 77 to 107 uA over the corners (plan: under 80) | shown; standby over the plan's figure at tt and ff_cold |
| D5 replica leg for the regulator's .ac | full run, pm_reg rows and loopstep | pm_reg_low/high 75.2 to 79.6 deg; overshoot on a 5 mV VREF step at most 0.085%, as a margin above 75 deg predicts | shown |
| D6 band switches R_on·Cu | ring runs, `ring_switch`; full run, supply rows with B and EN on the swept VDD | R_on·Cu 2.18 ps at tt, 2.83 ps at ss_cold (target 3), 3.32 ps at ss_hot; supply_b3 at most 0.152%; split of the move from 1.08 to 1.32 V: rail -0.03 to -0.09%, ICTL +0.18 to +0.24%, the rest (switches, inverters) -0.11 to +0.18% (+0.18% in band 0 at ss_cold, whose floating plates move with the start, design notes) | shown |
| D7 supply budget | full run, supply rows | as D6: ICTL takes the largest share, 0.18 to 0.24% against its 0.4% budget | shown with D6 |
| D8 model's characterisation loaded as the top | full run, tune | the ring is characterised at two currents a band with the level shifter, the divider's clock pin and the top's RO wire on RO (t0, C_eff, V_eff printed at every corner); `signoff sim ... tune` at b5cbf8a, each corner: the model against the twenty transistor points at most 1.42 (tt), 1.64 (ss_cold), 1.42 (ss_hot), 1.48% (ff_cold) | shown in `signoff sim` runs; not yet in a full run |
| D9 phase noise with the bias chain's FM term | full run, pnoise | -78.6 dBc/Hz at 800.4 MHz, an estimate: the ring's own noise through its impulse sensitivity -84.0, the FM term of ICTL, VBN, VBP and VRING noise -80.1 | shown; the stretch row (-90) is missed, by the control path as D9 foresaw; the ISF term of this estimate was wrong (P2, below) |
| D10 CI time | full run; last full run | 19 min 28 s and 125.4 CPU-minutes on eight cores at efb710d (218.3 at 0468992, before the bench changes in the design notes); with the model, the band search, its flow and the closed-loop search, 25 min 22 s and 158.4 CPU-minutes at 53aef0a (172.2 at 55d9901 with the same benches: two runs of the same work 14 CPU-minutes apart); simulated time and CPU-minutes of each bench in the README | met: under the 180 CPU-minutes of a two-core machine; over the 120 aimed at |
| R1 start-up from the zero-current state | full run, row startup_zero and fault `tests/faults/no_startup.patch` | startup_zero 0.07 to 0.43%, against 2%; the fault makes startup_zero fail, and the faults check passed | fixed |
| R2 closed-loop band search with the transistor VCO | closed-loop runs, row closed_loop_search | final code 1, 0, 1, 3 at tt, ss_cold, ss_hot, ff_cold, each the band nearest 600 MHz at 0.30 V (code_err 0 at every corner); the four bands at 0.30 V: 884.1 / 661.4 / 526.8 / 440.7 MHz at tt, 651.9 / 477.6 / 376.0 / 311.8 at ss_cold, 724.1 / 529.8 / 417.2 / 346.1 at ss_hot, 1088.5 / 834.2 / 674.5 / 569.7 at ff_cold; final count 33, 33, 36, 28 against a target of 30, each within 0.5 of the count that OUT's edges make over the last window; done at 2.075 us (two windows) at tt and ff_cold, 3.05 us (three) at ss_cold and ss_hot; 7.1, 6.9, 7.3, 8.7 CPU-minutes | fixed |
| R3 settling figure hides a slow tail | full run, settle rows; `tests/test_benches.py::test_settle_slow_tail_is_not_averaged_away` | the figure is the largest single-period error from 200 ns after EN on; the settled ripple printed beside it is at most 0.03% | fixed |
| A1 each corner's own ICTL | ring runs, `ring_tune` driven with 0.15 to 0.45 V over the corner's own R_V; full run, tune | ring alone (estimated wire loads): band 0 top 911 MHz at ss_cold and 973 at ss_hot, b 0.54 and 0.59 ns; whole VCO with the drawn ring: 831.4 and 892.2 MHz, b 0.62 and 0.68 ns; band 3's bottom at ff_cold 358.3 MHz (target 360) | shown; the 880 MHz target missed, the 800 MHz row met |
| A2 CI time once a band reaches 800 MHz | full run; `signoff sim` of tune and power at commit efb710d | tune 5.8 CPU-minutes at ss_cold and 6.75 at tt; power 3.3 CPU-minutes (the slower bands' tops, two staircase points of one band, one confirming run); the whole run 125.4 CPU-minutes | shown |
| A3 rail against 1.25·V(VREF) | full run, startup rows and faults | startup 0.05 to 0.19% and startup_zero 0.07 to 0.43% against 1.25·V(VREF); `tests/faults/divider_slip.patch` (lower leg one unit short, the tap still at VREF) made startup_zero read 6.6 to 7.1% at every corner, and the faults check passed | shown |
| A4 pass device at 80 mV and 85 C | regulator runs, `reg_dc`, `reg_loop`; full run, supply and settle | line regulation at full load 0.43 mV at tt, 1.02 at ss_cold, 0.71 at ss_hot, 0.35 at ff_cold; the rail moves 0.35 to 0.92 mV over the supply range in the supply bench; loop crossover at ss_hot 7.6 to 8.8 MHz (full run); settle_high 0.089% at ss_hot | shown |
| A5 power with every leg | full run, power | 1.868 mW at 800.4 MHz in band 1 (control 0.418 V); the split, from block benches of the schematic at the same point (ring runs): ring with its VBP leg 946 uA, vtoi 373 uA, level shifter 105 uA, regulator about 77 uA | shown; the whole VCO has one supply, so the split is from block benches |
| A6 adaptive OTA tail | regulator runs, `reg_loop` | phase margin with EN low 60.6 to 69.9 deg over the corners, loaded 74.3 to 79.7 deg | shown |
| A7 extracted ring's run time | `ring_band0` at tt on Magic's netlist and on the merged one; tests of `layout/merge_fingers.py` | 955.61 and 955.63 MHz; tune at ss_cold band 0's top 831.4 and 831.2 MHz, in 82 and 6.8 CPU-minutes | shown |
| A8 divider load by its clock pin | `signoff sim` of tune (tt, ss_cold), func (ff_cold), supply (ss_hot), settle (ss_cold) on both loads, commit efb710d against the full run of 0468992 | tune: every frequency within 0.02%, linearity within 0.02 points; func 674.31 against 674.26 MHz, duty 48.97% both; supply at ss_hot and settle at ss_cold within 0.03 points; band 0's supply figure at ss_cold moved 0.1 points in the full run, which band 0's floating plates explain (design notes) | shown |

## Review of the first release

Runs named in this section:

- **second full run**: `.ci/run` on a clean clone of commit 9912ec7 with an empty HOME (`make
  check`: the tests, both layouts and the rule script, then `signoff run` on
  `signoff/hagvco.toml`, `signoff/lshift.toml` and `signoff/ring.toml`); four corners, 8
  mismatch samples at tt, the ring with its plate bias extracted. 25 min 29 s, 161.3 CPU-minutes;
  SIGNOFF PASS on all three configurations. 6955b11 gave the same figures but for the supply rows,
  read 40 ns earlier there (`doc/design-notes.md`, Benches).
- **third full run**: `.ci/run` on a clean clone of commit 416051d with an empty HOME, as the
  second, after the changes of P4, P5 and P8: the tune bench in one run a corner, the search's
  target from its bands, the settling model, OUT on its load in use. 28 min 58 s and 177.4
  CPU-minutes as `.ci/run` printed them: `signoff/hagvco.toml` 173.2 (26 min 32 s),
  `signoff/lshift.toml` 0.5, `signoff/ring.toml` 1.8, the tests 1.5, the kit rules 0.1; SIGNOFF
  PASS on all three configurations, every row of hagvco met and its seven faults caught.
- **plate runs**: `signoff sim signoff/hagvco.toml plates --corner C --samples 0` at commit
  87e2684 for tt and ss_cold (the ring has not changed since), and the same bench on the ring of
  2764832 for comparison.
- **pnoise run**: `signoff sim signoff/hagvco.toml pnoise --corner tt --samples 0` on the tree of
  6955b11.
- **crossings**: `make crossings` at commit b1d9955 on the extracted ring and level shifter; the
  ring's and the level shifter's benches again one at a time at 6955b11 to read every figure.

| finding | run | figure | status |
|---|---|---|---|
| P1 off band plates float | plate runs; second full run (func prints the plates) | band 0 from EN and from a held start: 646.56 and 646.56 MHz at ss_cold (0.000% apart; 0.36% on the old ring), 873.82 and 873.74 MHz at tt (-0.009%; +0.22% before); a band change while running, 100 ns after the band bits move, against the new band's settled frequency: 1 to 0 0.051% (tt) and 0.0001% (ss_cold), 0 to 3 0.001% and 0.0001% (the 0.051% is the scatter of single periods of the settled trace at tt, read again at 9912ec7, where the trace settles about 30 ns after the change); in func (band 2, B0 off) the U plates swing 0.23 to 0.99 V around 0.61 V at tt and 0.22 to 1.00 V at ss_cold (-0.19 to +0.60 V before), so the switches' drain junctions stay reversed; plate devices 54 kohm at tt, about 4 ns with Cu; DRC clean, LVS matched and every row met on the new extraction | fixed |
| P2 phase-noise estimate passes for the wrong reason | pnoise run; second full run; `tests/test_pnoise.py` | -80.1 dBc/Hz at 800.6 MHz: FM term -80.1, ring term -100.9 through the injected ISF (Gamma_rms 0.487, Gamma_dc -0.076, q_max 198.8 fF x 0.966 V); the ring term's sources: a stage's NMOS starver 47.7%, inverter PMOS 30.5%, PMOS starver 16.6%; tests on synthetic crossings with a known step and its sign, the ring formula on a case worked by hand, missing and garbled inputs | fixed; the stretch row (-90) is missed by the FM term alone |
| P3 `make` fails in a fresh clone | `tests/test_make.py` (in every `make check`); `make` in a fresh clone | `make -n typical` on a fresh copy of the tracked files plans both layouts, the extraction and the merge before the first simulation, and `make layout` there builds the merged extraction (6 s); `git clone` of 9912ec7 and `make` with an empty HOME: exit 0, the tuning table at tt printed as in the full run, 3 min 0 s and 8.6 CPU-minutes; again on 416051d: exit 0, the tuning table at tt as in the third full run, 6 min 19 s and 7.2 CPU-minutes (tune is now one long run, not four side by side) | fixed |
| P4 closed-loop search on a fraction of a count | third full run, row closed_loop_search; the logic bench in it | the target is the count nearest 600 MHz's at least 1.5 counts from every midpoint of the bands' counts at 0.30 V: 31 at tt (margin 1.53; 30 kept 0.34), 30 at ss_cold (1.94), 29 at ss_hot (2.09), 29 at ff_cold (1.86); code_err 0 at every corner (codes 1, 0, 1, 3); around the model, none of 700 searches at W = 32 and 160 at W = 256 from random start phases (seed 1) at targets with that margin ended off the nearest band, while the old target of 30 at tt ended on band 2 in 6 of 20 | fixed |
| P5 the model does not settle | third full run (tune at each corner writes tau_ctrl_ns and tau_band_ns; logic_sim on `model/corners/` of a6e1461's tune runs, the same to the printed digit); `make mutants` at 416051d | the model settles first-order with the slowest control step and band change of the tune run of the same corner: tau_ctrl_ns 13.2 / 14.9 / 18.8 / 10.1 and tau_band_ns 2.4 / 2.8 / 4.1 / 1.6 (tt, ss_cold, ss_hot, ff_cold); the bench requires each window to open and close within 0.05% of settled (worst 0.043%) with the least settle_cycles the time constants allow; failures of the deliberate bugs: settle_cycles ignored 1610, one short 1412, later windows unsettled 2075, the first band switched at its window 1088, the count read early 715, a plain two-step search 640; a one-flop synchroniser 0 in simulation and 1 from the bench's structural check of `band_sync` (synthesised in Yosys: two flops and no other cell), since a zero-delay simulation cannot see it | fixed; the one-flop synchroniser is seen only by the structural check |
| P6 the law's terms | second full run, tune | MIM share of C_eff in bands 1 / 2 / 3: 22.4 / 36.9 / 47.8% at tt, 19.8 to 54.4% over the corners; V_eff 0.43 to 0.56 V at tt, 0.38 to 0.82 V over bands and corners; T0 of band 0 0.537 ns at tt, 58% of band 0's top period (51 to 59% over the corners); band 0's top 824.4 to 1339.2 MHz over the corners (1.62:1); stage 3's PMOS starver at mid-rise 69 mV against a vdss of 162 mV (band 0, 0.45 V, tt) and 116 against 135 mV (band 3, 0.15 V); README and datasheet state the law with these terms | fixed |
| P7 checks that lag the design | crossings; second full run (`signoff/ring.toml`); `tests/test_rules.py` | crossings on the merged extraction (table below); the ring's rows judge today's schematic, band 0 at +-15% and band 3 at +-4% of 1032.9 / 839.5 / 1162.1 and 481.3 / 369.6 / 571.7 MHz (tt, ss_cold, ff_cold), the extraction reading 942.9 / 746.9 / 1090.2 and 479.2 / 364.0 / 576.9, a ring with each node's wiring doubled outside both windows; the rule script's tests break each of the eleven wide-line rules and LU.b, each with a legal twin at the limit for the wide-line rules (22 wide-line cases, all pass) | fixed |
| P8 CI at its ceiling, OUT lighter than in use | third full run; `signoff sim` of func at the four corners on 678e846 | OUT loads the divider's and the prescaler's clock pins and 23.6 fF of wire in three sections (`benches/out_load.inc`); duty 49.60 / 49.64 / 49.47 / 49.68% (tt, ss_cold, ss_hot, ff_cold) against 48.2 / 47.4 / 47.2 / 49.0% before, power 1.913 mW (1.879 before); the run took 177.4 CPU-minutes, hagvco's configuration 173.2 (a second `.ci/run` of the same code, on a clean clone of ae80016, 162.0 and 157.1), against the budgets of 125 and 115: the shortened benches (table below) cut tune's simulated time by 24% and supply, startup and settle by 15 to 22% each, but the same func deck ran 25% slower on this machine in the afternoon than in the morning (design notes, CI room), and the closed-loop search's logic runs are the largest part | OUT's load and duty fixed; the CI budget open, in `signoff/pending` (ci_budget) |
| Q1 to Q4 the quadrature variant | | the variant is not built yet | open |
| Q5 the injection reference run | pnoise run; second full run | the reference is the same pulse train at zero amplitude and each step the half difference of a +dq and a -dq run; linearity (dq against 2 dq, largest difference over the first half of the train) 1.96% of the peak and floor (a reading with nothing injected, after the train's tail) 1.19%, against the bench's 5% limits | fixed |

### CI room: the shortened benches

Each bench that changed for the CPU budget, against the tree before it at one corner (`signoff sim
signoff/hagvco.toml BENCH --corner C --samples 0`), with the tolerance held: a frequency within
0.05%, a linearity within 0.05 points, a figure of a 1% row within 0.05 points. CPU-seconds are
user and system time of those commands on this eight-core machine, whose speed moved by up to 25%
over the day (design notes, CI room); the simulated time is the steadier measure.

| bench | change | run | figures | tolerance | simulated time; CPU-seconds |
|---|---|---|---|---|---|
| tune, a corner | one run over every band: 4 control steps and 15 band changes in snake order, settling per process from the `tune_settling` bench, floors per process | tt, 0cdb22a against d6ec707 | every frequency within 0.028%, linearity within 0.020 points, model 1.644 against 1.645% | held | 2.23 against 1.53 us; 512 and 523 against 360 |
| tune, a corner | the same | ss_hot, the same trees | frequencies up to 0.16% higher and linearity 0.07 to 0.08 points: the old runs read the points after the start and the control steps 0.03 to 0.17% under their later windows, the one run within 0.015% | outside, the old figures being the unsettled ones (design notes, One run for every band) | 2.23 against 2.09 us; 382 against 362 |
| tune, a mismatch sample | its 14 points in one run | tt, `--samples 2`, the same trees | within 0.031%, linearity and overlaps within 0.013 points | held | 1.57 against 1.16 us; about 174 a sample after |
| supply | each run stops once its window fits at 0.7 times the slowest corner: 140 ns for band 0, 165 ns for band 3, instead of 180 | tt, 0cdb22a against 291916c | every figure the same to the printed digit | held | 1.08 against 0.915 us; 232.6 against 193.7 |
| startup | step capped at 50 ps instead of 20 | tt and ss_cold, 0cdb22a against 453d5dc | rail error 0.15681 against 0.15702% (tt), 0.13461 against 0.1357% (ss_cold) | held | 2 us both; 219 against 181 (tt), 175 against 137 (ss_cold) |
| settle | band 0's run at 0.45 V ends at 410 instead of 500 ns, its final value still 150 ns after the 200 ns point | ss_cold, one tree (b1a91cb) with each deck | err_hi 0.0541 against 0.0518%, f_hi 824.10 against 824.12 MHz; err_lo the same run | held | 1.0 against 0.91 us; 178 against 152 |
| search, the bands | the four bands at 0.30 V in one run by band changes instead of four runs | tt and ss_hot, 416051d, both ways in one bench | within 0.007% (tt) and 0.017% (ss_hot) | held | 0.41 against 0.29 us at tt, 0.61 against 0.40 at ss |
| search, the logic's run | from the running start instead of from EN | tt and ss_hot, 0cdb22a against d96c04b | band frequencies and the last window's frequency the same to the printed digit; the final count at ss_hot 35 against 36, both roundings of 35.81 edges | held | 0.1 us less |

Tried and left as they were (design notes, CI room): loopstep's VREF step at 120 ns (its level
before the step read low at ss_hot), loopstep and settle at a 50 ps cap, the phase-noise injection
runs at 20 ps (the bench's own linearity check failed).

## Crossings

Each block's shortest bench, outside CI, at the crossings that the specification's ranges allow:
slow and cold (ss_cold), fast and hot at 1.08 V (ff_hot_low: ff, 85 C, bcs passives), slow
transistors against the lowest R·C (ss_bcs: ss, 1.08 V, -20 C, bcs) and fast transistors against
the highest (ff_wcs: ff, 1.32 V, -20 C, wcs). The ring and level shifter rows are of the merged
extraction with the plate bias and the drawn level shifter (`make crossings` at b1d9955, each
bench again one at a time at 6955b11 to read every figure); until then the configuration ran the
ring's schematic with no wiring (P7). vtoi and ringreg did not change: their rows are from
b0194e8, and the figures that `make crossings` printed for them at b1d9955 read the same.

| block, figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| vtoi: ICTL·R_V/VCTRL at 0.15 / 0.45 V | 0.992 / 0.987 | 0.998 / 0.986 | 0.989 / 0.986 | 0.998 / 0.989 |
| vtoi: OTA headroom at 0.15 / 0.45 V (mV) | 98 / 67 | 52 / 133 | 86 / 67 | 105 / 226 |
| ringreg: rail error EN low / low load / high load (%) | 0.07 / -0.13 / -0.19 | **0.95** / 0.52 / 0.42 | 0.08 / -0.11 / -0.18 | 0.40 / 0.20 / 0.16 |
| ringreg: line regulation at high load (mV) | 1.02 | 0.04 | 1.00 | 0.37 |
| ringreg: current with EN low (uA) | 62 | 80 | 74 | 68 |
| ring: band 0 top / band 3 bottom (MHz) | 828 / 189 | 1404 / 389 | 932 / 249 | 1188 / 269 |
| ring: worst linearity (%), band | 3.46, b0 | **4.85**, b0 | **4.18**, b0 | 3.59, b0 |
| ring: fixed part b, band 0 (ns) | 0.63 | 0.44 | 0.58 | 0.48 |
| lshift: settled swing at OUT (%), duty (%), input | 99.96, 37.2, 1.5 GHz | 99.98, 39.7, 2 GHz | 99.96, 37.2, 1.5 GHz | 99.89, 42.5, 2 GHz |

Every block works at every crossing and no row's limit is crossed. These figures leave the plan's
targets and are listed, not mended:

- At ff_hot_low the rail sits 0.95% high with EN low and 0.4 to 0.5% high under load: at 85 C
  the 1.5 mm pass device leaks more than the divider's 40 uA draws, and the OTA cannot turn it
  further off. The frequency moves with the rail by the same share, which the bands absorb; no
  row reads the rail there. A larger bleeder would cost standby current at every corner.
- At ff_hot_low band 0 bends by 4.85%, over the 4% target and under the 5% row, and band 3's
  bottom is 389 MHz, over the 360 MHz target and 11 MHz under the 400 MHz row; at ss_bcs band 0
  bends by 4.18%. The extracted ring with its plate bias bends more than the estimated ring of
  b0194e8 did (4.68 and 4.05%), since its fixed part is larger (0.44 against 0.39 ns at
  ff_hot_low).
- The level shifter's duty at band 0's top with margin (1.5 and 2 GHz at its input) is 37 to 42%
  on the drawn cell; the duty row reads OUT at band 2 and 0.30 V, where it is 47.2 to 49.0%.

## Slow ramp (D3)

The regulator alone on a 20 us supply ramp (`make slowramp`, regulator runs), the rail against
1.25·V(VREF) 1 us after the ramp: 0.18% at tt, 0.13% at ss_cold, 0.07% at ss_hot, 0.22% at ff_cold.
