# hagvco

hagvco is a ratiometric ring VCO on IHP SG13G2 for the LO PLL of a sub-GHz radio. It tunes 400 to
800 MHz in four bands within 2 mW, on a tuning curve that is straight and ignores the supply. Five
current-starved stages run on a rail regulated to 1.25 times a 0.8 V reference (1.0 V, the ratio
set by five equal rppd units), and a V-to-I converter sets their current, I_S = 8·Vctrl/R_V. Each
period is then

    T = N·C_eff·V_eff/I_S + T0,   N = 5,

and the tune bench measures every term at every corner. In the full run (below) C_eff is the stage
node's whole capacitance, the devices' and the wiring's plus the band's switched MIM: 194, 245, 298
and 344 fF in bands 0 to 3 at tt, of which the MIM is 0, 22, 37 and 48% (0 to 54% over the corners).
V_eff, the swing that I_S charges, is 0.43 to 0.56 V at tt and 0.38 to 0.82 V over bands and
corners, not the 1.0 V rail, because the starvers leave saturation at each edge. T0, the inverters'
own delay that the current does not set, is 0.54 ns in band 0 at tt, 58% of band 0's top period. The
frequency therefore tracks R_V·C only in part: band 0's top spans 1.62:1 over the corners, where the
spread of R·C alone is about 1.5:1, and the 2-bit band bank absorbs it. The fixed part T0 is what
bends each band (linearity at most 4.2%).

```
          VREF 0.8 V                          VCTRL 0.15..0.45 V
             |                                     |
    +--------v--------+   IBIAS 10 uA     +--------v--------+
    |  ringreg        |------------------>|  vtoi           |<-- EN
    |  NMOS-input OTA |                   |  PMOS-input OTA |
    |  PMOS pass, MIM |                   |  NMOS gain dev, |
    |  1:4 rppd       |                   |  cascoded mirror|
    |  divider,       |                   |  rppd R_V       |
    |  start-up       |                   |  3.4 kohm       |
    |  (on with VDD)  |                   |                 |
    +--------+--------+                   +--------+--------+
             | VRING 1.0 V                         | ICTL = Vctrl/R_V
    +--------v-------------------------------------v--------+
    |  ring: VBN/VBP bias, 5 current-starved inverters,     |<-- B1 B0
    |  8:1 starvers, per stage B0·Cu + B1·2Cu (MIM, NMOS    |
    |  switches, plates held while off); drawn, 1-3-5-4-2   |
    +---------------------------+---------------------------+
                                | RO (0..1.0 V)
                       +--------v--------+
                  EN-->|  lshift, drawn  |--> OUT (1.2 V CMOS, to the divider)
                       +-----------------+
```

## Results

Every figure below is from the whole `signoff run signoff/hagvco.toml` inside `.ci/run` on a clean
clone of commit 416051d with an empty HOME (the full run). The ring and the level shifter are
drawn, and every row simulates them extracted (capacitance only, the ring's fingers merged as
`layout/merge_fingers.py` says); vtoi, ringreg and the top's wires between blocks are the
schematic with estimated wire loads. tt is 1.2 V and 27 C; ss_cold, ss_hot and ff_cold are the
lock's corners. Mismatch is 8 samples at tt. Rows not met stand in `signoff/pending`.

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| function_tt: frequency at 0.30 V, band 2 (MHz) | 400 to 800 | 521.5 | | | | met |
| function: settled swing at the divider input (% of VDD) | at least 90 | 100.0 | 100.0 | 100.0 | 100.0 | met |
| coverage_low: lowest frequency (MHz) | at most 400 | 278.2 | 188.7 | 220.5 | 356.7 | met |
| coverage_high: highest frequency (MHz) | at least 800 | 1085 | 824.1 | 881.7 | 1338 | met |
| overlap_01 / 12 / 23 (%) | at least 10 | 59.8 / 71.1 / 80.4 | 63.0 / 73.5 / 81.8 | 55.5 / 68.6 / 78.6 | 63.6 / 73.5 / 82.0 | met |
| linearity_b0 / b1 / b2 / b3 (%) | at most 5 | 3.92 / 3.82 / 3.61 / 3.47 | 3.48 / 3.34 / 3.17 / 3.04 | 4.26 / 4.08 / 3.89 / 3.77 | 3.85 / 3.79 / 3.60 / 3.38 | met |
| model: model against transistors, largest of the twenty points (%) | at most 3 | 1.63 | 1.20 | 1.52 | 1.66 | met |
| mm_coverage_low / high (MHz), worst sample | 400 / 800 | 288.4 / 1052 | | | | met |
| mm_overlap_01 / 12 / 23 (%), worst sample | at least 10 | 58.9 / 70.4 / 79.8 | | | | met |
| mm_linearity_b1 / b2 (%), worst sample | at most 5 | 3.90 / 3.70 | | | | met |
| supply_b0 / b3: frequency over 1.08 to 1.32 V (%) | at most 1 | 0.140 / 0.033 | 0.337 / 0.119 | 0.165 / 0.082 | 0.170 / 0.041 | met |
| pm_vtoi_low / high (deg) | at least 50 | 74.0 / 71.4 | 76.6 / 71.9 | 79.2 / 76.2 | 66.8 / 65.4 | met |
| pm_reg_low / high (deg) | at least 50 | 76.7 / 77.2 | 77.4 / 77.6 | 79.4 / 79.6 | 75.2 / 75.6 | met |
| settle_low / high: error 200 ns after EN (%) | at most 1 | 0.020 / 0.031 | 0.170 / 0.010 | 0.102 / 0.037 | 0.021 / 0.003 | met |
| startup: rail 1 us after the ramp (%) | at most 2 | 0.157 | 0.136 | 0.048 | 0.193 | met |
| power at 800 MHz, band 1 at 0.422 V (mW) | at most 2 | 1.913 | | | | met |
| phase_noise at 1 MHz (dBc/Hz), stretch, estimate | at most -90 | -80.1 | | | | missed, in `signoff/pending` (FM term -80.1, ring term -100.9) |
| duty at the divider input (%), stretch | 47 to 53 | 49.6 | 49.6 | 49.5 | 49.7 | met |
| logic_bench: failed checks of the band search's bench (see Band search) | 0 | 0 | | | | met |
| logic_reset: unknown outputs after reset | 0 | 0 | | | | met |
| logic_route: router DRC markers and antenna violations | 0 | 0 | | | | met |
| logic_setup / hold, slow and fast corners, 5% derate (ns) | at least 0 | 0.491 / 0.259 slow, 0.290 / 0.104 fast | | | | met |

The project's own rows, from the same run:

| row | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| startup_zero: rail 1 us after release from the zero-current state (%) | at most 2 | 0.43 | 0.07 | 0.40 | 0.41 |
| reg_overshoot_low / high: rail after a 5 mV VREF step (%), stretch | at most 20 | 0.00 / 0.00 | 0.04 / 0.06 | 0.05 / 0.15 | 0.03 / 0.01 |
| ring alone, band 0 at 100 uA (`signoff/ring.toml`, MHz) | within 15% of the schematic's 1032.9 / 839.5 / 1162.1 | 942.8 | 746.9 | | 1089.7 |
| ring alone, band 3 at 100 uA (`signoff/ring.toml`, MHz) | within 4% of the schematic's 481.3 / 369.6 / 571.7 | 479.2 | 364.0 | | 576.9 |
| level shifter alone at band 0's top (`signoff/lshift.toml`, settled swing %) | at least 90 | 99.24 | 99.48 | | 99.97 |
| closed_loop_search: band search through d_cosim on the transistor VCO, W = 32, the target count nearest 600 MHz's at least 1.5 counts from every midpoint of the bands' counts at 0.30 V; final code against the band nearest that target (codes) | 0 | 0 (target 31, code 1) | 0 (30, code 0) | 0 (29, code 1) | 0 (29, code 3) |

The ring's own windows are argued in `signoff/ring.toml`: the extracted ring sits 6 to 11% under
the schematic in band 0 and within 2% in band 3, and a ring with each stage node's wiring doubled
falls outside both windows. The whole configuration ends SIGNOFF PASS in the full run (every row
met, the phase-noise stretch row missed and printed), with its seven planted faults caught:
`no_startup` and `divider_slip` (startup_zero), `vtoi_rv_width` (function_tt; it halves the
model's G), `search_early_read`, `search_plain_sar`, `search_settle_short` and
`search_settle_first_only` (logic_bench). The search bench's codes and
frequencies are in `doc/review.md` (R2).

Tuning table at tt (MHz, same run, extracted ring):

```
band     0.150 V    0.225 V    0.300 V    0.375 V    0.450 V
   0     589.4      743.7      873.0      986.3     1084.5
   1     429.1      552.4      657.6      748.6      828.1
   2     333.9      434.8      521.3      596.8      663.5
   3     278.2      364.4      438.9      504.3      562.0
```

The law's terms, as the tune bench of the full run prints them (C_eff, V_eff and T0 from the ring
alone at two currents a band, loaded as in the top; the MIM from the kit's cap_cmim at the
corner's cap setting):

| corner | C_eff, bands 0 to 3 (fF) | MIM share, bands 1 / 2 / 3 (%) | V_eff, bands 0 to 3 (V) | T0, band 0 / 3 (ns) | T0 over band 0's top period (%) |
|---|---|---|---|---|---|
| tt | 194 / 246 / 298 / 344 | 22.4 / 36.9 / 47.8 | 0.43 / 0.49 / 0.53 / 0.56 | 0.538 / 0.874 | 58 |
| ss_cold | 183 / 233 / 285 / 333 | 25.9 / 42.3 / 54.4 | 0.64 / 0.73 / 0.79 / 0.83 | 0.616 / 1.039 | 51 |
| ss_hot | 191 / 246 / 302 / 352 | 24.6 / 39.9 / 51.4 | 0.47 / 0.53 / 0.58 / 0.61 | 0.673 / 1.162 | 59 |
| ff_cold | 200 / 250 / 301 / 344 | 19.8 / 32.9 / 43.1 | 0.38 / 0.43 / 0.47 / 0.50 | 0.432 / 0.654 | 58 |

At the instant stage 3's node crosses mid-rail rising, its PMOS starver keeps 69 mV against a
saturation voltage of 162 mV in band 0 at 0.45 V, and 116 against 135 mV in band 3 at 0.15 V
(tt; 66 to 70 mV in band 0 at every corner): it works in triode through the edge, which is why
V_eff sits under the rail and T0 is large (`doc/design-notes.md`, ring). The fit 1/f = a/I + b over
each band's five points gives b = 0.55 ns in band 0 at tt, 0.63 ns at ss_cold and 0.68 ns at
ss_hot, over the plan's 0.45 ns target. Over the supply range the rail moves 0.34 to 0.92 mV and
the control current 0.18 to 0.24%, most of each supply row. Standby current with EN low is 91 uA at
tt (77 to 107 uA over the corners). The drawn ring is 14,306 um2 and the level shifter 503 um2.

## Model

`model/hagvco_model.sv` is the VCO in real-number SystemVerilog: band b's settled period is
T = N·C_b·V_eff,b/I + T0_b with I = K·(I0 + G·Vctrl), N = 5 and K = 8, and the frequency follows
1/T through first-order settling, `tau_ctrl_ns` after a control change and `tau_band_ns` after a
band change: f = f_s − D_ctrl·exp(−(t − t_ctrl)/tau_ctrl) − D_band·exp(−(t − t_band)/tau_band), each
change adding its step of f_s to what is left of its lag. `model/hagvco_sweep.sv` lets the model
settle (20 of the longer time constant) before it measures each point. Its figures come from a file
of `name = value` lines (`+hagvco_params=FILE`; a line starting with # is a comment; a missing
figure stops the model) that the tune bench writes at each corner as `hagvco_model.txt`, from two runs of its own beside its tuning run: a
DC sweep of vtoi with its bias from the regulator and its output into a copy of the ring's diode
(G and I0, the least-squares line over 0.15 to 0.45 V), and the ring alone, loaded as in the top,
at two currents inside that corner's control current range (C_eff, V_eff and T0 per band); the two time constants come from its tuning run itself, the slowest control step and the slowest band change (the time after the step at which a single period last errs by more than 1% of the step, over ln 100). The same
bench then runs the model in Icarus at the twenty control points and prints `model_err_pct`, the
largest error against its own transistor points. `model/corners/{corner}.txt` holds each corner's
figures, copied by `make corners`; their first line names the run and its commit. The file also
holds `tau_ctrl_ns` and `tau_band_ns`, the VCO's settling after a control step and after a band
change as first-order time constants, for a model of the loop: from the tuning run, the slowest
step of each kind, the time at which its single-period error last exceeds 1% of the step over
ln 100 (13.1 and 2.4 ns at tt, 18.7 and 4.0 ns at ss_hot, `signoff sim ... tune` on commit
d6ec707; the files in `model/corners/` predate them). `hagvco_model.sv` reads past them.

| corner | G (uA/V) | I0 (uA) | T0 band 0 / 3 (ns) | model_err_pct, worst point |
|---|---|---|---|---|
| tt | 288.4 | 0.49 | 0.538 / 0.874 | 1.63, band 0 at 0.15 V |
| ss_cold | 264.8 | 0.09 | 0.616 / 1.039 | 1.20, band 0 at 0.225 V |
| ss_hot | 259.2 | 0.42 | 0.673 / 1.162 | 1.52, band 0 at 0.15 V |
| ff_cold | 322.4 | 0.61 | 0.432 / 0.654 | 1.66, band 0 at 0.15 V |

From the full run, with the settling time constants that its tune runs measured: tau_ctrl_ns
13.2, 14.9, 18.8 and 10.1 and tau_band_ns 2.4, 2.8, 4.1 and 1.6 at tt, ss_cold, ss_hot and
ff_cold. `model/corners/` holds the same files, copied (`make corners`) from `signoff sim ...
tune` runs of a6e1461 at each corner, whose figures the full run repeats to the printed digit.
The planted fault `tests/faults/vtoi_rv_width.patch` draws R_V 1 um wide instead of 2 um: in the
full run of 53aef0a G halved (g_ua_per_v 162.9 against 322.4 at ff_cold) and function_tt read
339.7 MHz at tt, outside 400 to 800 MHz; the full run catches it again.

## Using it

The commands, from the project's root:

| command | what it does |
|---|---|
| `make` | draws both layouts and extracts the ring (as every row simulates them), then runs the whole VCO at typical (function, then the tuning run over all four bands) and prints its tuning table in MHz |
| `make check` | runs the pytest tests, draws both layouts and runs the project's kit-rule script on them, prints `signoff/pending`, then `signoff run` on every configuration in `signoff/`; this is what CI runs (`.ci/run`) |
| `make logic` | runs the band search's Icarus benches (the search around the VCO model at each corner's figures, the synchroniser's structure, then the reset test) and prints `failures` and `reset_unknowns`; `LOGIC_FIGURES=DIR` names another folder of figure files |
| `make mutants` | runs the same benches on a copy for each deliberate bug of the search (`tests/faults/search_*.patch`) and prints each one's failures |
| `make flow` | runs the band search through the kit's stock OpenROAD flow into `build/flow` and prints the router's violations and the slack at the slow and fast corners |

The project needs `signoff`, the sign-off tool, on the PATH, with ngspice, KLayout, Magic and
netgen and the IHP SG13G2 kit under `$PDK_ROOT`; the model and the band search need Icarus Verilog
(`iverilog`, `vvp`), Yosys, OpenROAD and the stock OpenROAD flow under `$FLOW_HOME`. `signoff run` ends in one verdict line, and only
its last line `SIGNOFF PASS` means signed off. Until every row is met, CI ends in `SIGNOFF OPEN`:
everything that fails stands in `signoff/pending`, a line each with its figure and reason. On first
use `make` builds a Python venv in `build/venv` with NumPy and pytest; `.ci/run` installs make and
python3-venv, runs `make check` and prints its wall and CPU time.

While designing, one bench at one corner is run as
`signoff sim signoff/hagvco.toml BENCH --corner tt --samples 0`. The block benches (`vtoi_dc`,
`reg_dc`, `ring_tune` and the others at the end of `signoff/hagvco.toml`) are run this way; no row
reads them. Among them, `tune_settling` runs tune's schedule with long dwells and prints how long
the running start, a control step and a band change take to come within 0.05%, which sets tune's
settling (`doc/design-notes.md`, Benches), and `plates` starts band 0 from EN and from a held node and changes
bands while the VCO runs (1 to 0, 0 to 3), the figures of the band plates' bias in `doc/review.md` (P1). Outside CI, `make slowramp` runs the regulator alone on a 20 us supply ramp at every
corner, and `make crossings` each block's shortest bench at the crossings of the specification's
ranges (`signoff/crossings/crossings.toml`, results in `doc/review.md`). `make sweep` runs the
model over 61 control points a band from each corner's model file of the last tune runs into
`build/sweep/{corner}.csv`, and `make corners` copies those files into `model/corners/`; after a
`signoff sim` of tune at one corner, which leaves only that corner's file, both take
`MODEL_CORNERS=tt`. `make plots RUN="..."` writes the datasheet's PNGs into `doc/`: the tuning
curves from the model's sweep with the last signoff run's tune points beside them
(`measure/plot_tuning.py`), and the layouts of the ring, the level shifter and the routed band
search (`layout/plot.py`, after `make flow`).

## Band search

The band search (`rtl/`, top `band_search`) picks the band code B1 B0 for the PLL before it locks.
The band is chosen at the temperature of the search: at the slow corner, a band chosen at 85 C
does not reach targets just under the midpoint of bands 0 and 1 once the die has cooled to -20 C,
so the search is run again after the temperature has moved.
While it runs, `hold` asks the loop to hold VCTRL at 0.30 V. OUT clocks a four-flop ripple
prescaler (divide by 16), and a counter in the prescaled domain counts its edges over a window
of W cycles of the 40 MHz reference, so a band counts f·W/(16·40 MHz). The window crosses into
the prescaled domain through a two-flop synchroniser, the counter's view of it comes back through
another, and the count is read only once that synchronised done has fallen. Before each window
the band switches and the control settle for `settle_cycles` + 1 reference cycles.

The search measures band 2, keeps B1 when the count is above the target (too fast, so a slower
band), then measures band 3 or 1. It keeps both counts and ends on the nearer neighbour of the
crossing. Only when bands 2 and 1 both count at or below the target does it spend a third
window on band 0. A target above band 0's count ends on band 0 and one below band 3's on band 3,
the nearest bands. A stopped VCO reads zero counts and ends on band 0, or on band 1 when the target is 0, since a tie goes to the slower band. One search takes two
windows, or three, each with its settling.

| port | direction | meaning |
|---|---|---|
| `ref_clk` | in | 40 MHz reference |
| `rst_n` | in | reset, asynchronous assert, released per domain through a synchroniser |
| `start` | in | a rising edge, synchronous to `ref_clk`, starts a search |
| `vco_clk` | in | OUT of the VCO, up to 1339 MHz (band 0's top at ff_cold) |
| `window_cycles[9:0]` | in | W; 256 in use, 32 in the closed-loop ngspice run; 0 reads 1024 |
| `settle_cycles[7:0]` | in | a band change waits `settle_cycles` + 1 reference cycles before its window |
| `target[15:0]` | in | count of the wanted frequency, f·W/(16·40 MHz) |
| `b1`, `b0` | out | band code; 0 after reset |
| `hold` | out | high from start to the end of the search |
| `done` | out | high from the end of a search to the next start |
| `count[15:0]` | out | the last window's count |

`benches/logic_sim.sh` (the `logic_sim` bench) runs `benches/band_search_tb.sv` around the VCO
model for each corner's figure file at W = 256 and at W = 32, the closed-loop run's window. The
model's settled law gives each band's expected count. The targets are 69 for each corner: 0 and
65535, one beyond each end of the tuning range, each band's count at 0.30 V and one either side,
each band's count at 0.15 and 0.45 V, seven across each crossing between neighbours, and 24
spread from half band 3's count to 1.5 times band 0's. Each search must end within three windows
with done high and hold low, hold must stay high until done, the last count must lie within one
count of the model's, and the code must be the band nearest the target. Each count is whole
edges, within one of its exact value, so a band within two counts of the nearest also passes;
the bench prints each such tie. Then each target at least 1.5 counts from every midpoint of two
neighbouring bands (the nearest whole counts either side of each midpoint, and each band's own
count) is searched again from random start times against the VCO's edges (seed 1), 20 times at
W = 32 and 4 times at W = 256, and every such search must end on the nearest band. The model
settles (below), and at every window's opening and close the bench requires it within 0.05% of
its settled frequency, on the band the window opened on; the search runs with the least
settle_cycles that the model's time constants allow for the bench's largest steps, so a search
that waits less is seen. A zero-delay simulation cannot tell a one-flop synchroniser from two
flops, so the bench also synthesises `band_sync` in Yosys and requires two flops and no other
cell. `benches/band_search_reset_tb.sv` checks the five outputs at 324 points: under reset with
no clock and every input unknown, under reset with clocks, after release, after a reset in
mid-search, and through a search with the VCO stopped.

The closed-loop row (`search` bench) measures the four bands at 0.30 V first and takes as target
the whole count nearest 600 MHz's (30 at W = 32) that lies at least 1.5 counts from every midpoint
of two neighbouring bands' counts, so two counts that each round by up to one cannot turn the
choice; it judges the final code against the band nearest that target. The bands are measured in
one run of the tune bench's form (bands 0 to 3 by band changes from the running start), and the
search runs from the running start too. In the full run the target was 31 at tt (margin 1.53
counts, where 30 kept only 0.34), 30 at ss_cold (1.94), 29 at ss_hot (2.09) and 29 at ff_cold
(1.86), and the search ended on the nearest band at every corner: codes 1, 0, 1 and 3, after two
windows at tt and ff_cold (done at 2.0 and 1.975 us) and three at ss_cold and ss_hot (2.975 and
2.95 us).

In the full run the logic bench, on `model/corners/` with its time constants, gave failures = 0
and reset_unknowns = 0, with 0, 0, 0 and 1 ties at tt, ss_cold, ss_hot and ff_cold at W = 256 and
8, 2, 1 and 3 at W = 32, none of the 700 start-phase searches at W = 32 nor of the 160 at W = 256
off the nearest band, and every window opened within 0.043% of settled; the least settle_cycles
that the time constants allow were 3 (100 ns) at tt and ss_cold, 4 at ss_hot and 2 at ff_cold.
At W = 32 and tt the old fixed target of 30, 0.34 counts from the midpoint of bands 1 and 2,
ended on band 1 in 14 of 20 start phases and on band 2 in 6, which the bench counts as ties: the
case of the review's finding P4. Four deliberate faults are entries of the configuration; on
patched copies of 416051d (`make mutants`, `model/corners/` of that commit) the bench printed:

| fault | what it does | failures (tt, ss_cold, ss_hot, ff_cold; W = 256, then 32) |
|---|---|---|
| `tests/faults/search_early_read.patch` | reads the count one reference cycle after the window closes, before the synchronised done | 715 (49, 72, 68, 25; 174, 86, 197, 44) |
| `tests/faults/search_plain_sar.patch` | a plain two-step search, no comparison of the crossing's neighbours | 640 (44, 44, 44, 42; 108, 96, 130, 132) |
| `tests/faults/search_settle_short.patch` | reads settle_cycles one short | 1412 (109, 109, 109, 109; 249, 209, 249, 269), every search |
| `tests/faults/search_settle_first_only.patch` | only the first window waits; later band changes open their window on the next edge | 2075 (156, 156, 154, 156; 358, 322, 393, 380) |

Three more deliberate bugs run only under `make mutants`: settle_cycles ignored
(`search_no_settle`, 1610 failures), the first window's band switched as it opens
(`search_band_at_window`, 1088), and a one-flop synchroniser (`search_one_flop_sync`, 0 failures
in every simulation and 1 from the synchroniser check).

`flow/run.sh` (the `logic_flow` bench) runs the stock flow with `flow/config.mk` and
`flow/band_search.sdc` on two cores, then reads the routed design once for each corner with that
corner's Liberty alone (`flow/report.tcl`). The first prescaler flop is timed at 2 GHz at the
fast corner, where OUT's measured top is 1339 MHz, so the constraint keeps about 50% margin, and at
1 GHz at the slow one, where the VCO stays under 882 MHz. In the full run: no router DRC marker and no antenna violation; setup and hold slack 0.491 and 0.259 ns
at the slow corner, 0.290 and 0.104 ns at the fast corner, with a 5% derate; 15,461 um2 of cells
at 35% utilisation. At commit 5049793 it took 4.1 CPU-minutes and 2 min 55 s (`/usr/bin/time signoff sim signoff/hagvco.toml
logic_flow --corner tt --samples 0`).

![band search layout](doc/layout_band_search.png)

## Layout

`make layout` draws the ring with its band bank (`layout/ring.py`) and the level shifter
(`layout/lshift.py`) from the kit's PCells into `build/layout/`, and writes the ring's extraction
with its fingers merged. `signoff/ring.toml` and `signoff/lshift.toml` hold their DRC, LVS and one
row on each block alone, and the ring's two layout faults (a stage slice drawn with the wrong MIM,
caught by LVS, and a substrate-tie row left out, caught by the rule script). `make rules` runs
`layout/rules.py`, the project's own check of LU.b and of the spacing beside wide Metal1 to
TopMetal2 lines, on both GDS; its tests break each of its twelve rules and hold a legal twin at
each wide-line limit. Each stage slice holds its starvers, its inverter pair with the level
shifter's input copy, its band switches with their MIMs, and the two plate-bias PMOS in a well of
their own; a dummy slice closes each end.

![ring layout](doc/layout_ring.png)

## Simulation time

Each corner of the full run simulates the benches below, each a single-thread ngspice run. A bench
that reads a settled VCO starts it running (`benches/running.inc`: EN high and the stage nodes held
at alternate levels through the operating point), which settles in 80 ns where a start from EN
takes 200 ns; func, settle, startup and the phase-noise injection runs start from EN.
CPU-minutes are user and system time of `signoff sim signoff/hagvco.toml BENCH --corner tt
--samples 0`, a few such commands side by side on eight cores, at the commit named beside the
figure, or at 637a8b6 for func, startup_zero and loops, 44023b2 for loopstep, and 6b5b289 or
6955b11 for power and pnoise.

| bench | simulated time per corner | CPU-minutes at tt |
|---|---|---|
| func | 0.33 us | 1.0 |
| tune | one run of the whole VCO over every band, 1.53 us at tt (2.09 at ss, 1.36 at ff), beside 0.43 us of the ring alone (its characterisation, corners only), a DC sweep of vtoi, one .ac run of the band MIMs and the model's Icarus run (corners only) | 6.0 (d6ec707) |
| tune, a mismatch sample | one run of 1.16 us (bands 0 and 3 at their ends alone) | 2.9 (`--samples 2`, less the nominal run, d6ec707) |
| supply | 3 x 0.14 us (band 0) and 3 x 0.165 us (band 3) | 3.2 (291916c) |
| settle | 0.5 us (band 3 at 0.15 V) and 0.41 us (band 0 at 0.45 V) | 3.0 (b1a91cb) |
| startup | 2 us, the step capped at 50 ps | 3.0 (453d5dc) |
| startup_zero | 1 us, with EN low so the ring does not run | 0.1 |
| loopstep | 0.34 and 0.29 us | 1.75 |
| loops | .ac only | 0.1 |
| power (tt only) | about 0.1 us at the top control in each of three bands, a 0.2 us two-point staircase of the chosen band, then one or two 0.19 us runs | 2.4 |
| pnoise (tt only) | the power search, a .noise deck, five injection runs side by side (0.33 us for the reference and the dq pair, 0.27 us for the 2 dq pair) and 37 .noise points along the waveform | 7.3 |
| search | one run of the four bands at 0.30 V (0.29 us at tt), then the search with its logic through d_cosim from the running start: 2.0 us (two windows) or 2.95 us (three), each step about 1.6 times a plain run's cost | 9.0 (a6e1461) |

The logic benches run once: logic_sim 0.4 CPU-minutes (every corner at both windows, from random
start phases) and logic_flow 4.1 (the stock flow on two cores); the four logic faults rerun
logic_sim. `signoff/ring.toml` simulates the ring's merged extraction too, 1.8 CPU-minutes for the
whole configuration. The full run (`.ci/run` on a clean clone of 416051d, eight cores) took 28 min
58 s and 177.4 CPU-minutes, of which `signoff/hagvco.toml` 173.2, `signoff/ring.toml` 1.8,
`signoff/lshift.toml` 0.5, the tests 1.5 and the kit rules 0.1, as `.ci/run` prints each part
(`.ci/timed`); a second run of the same code on a clean clone of ae80016 took 162.0, hagvco's
configuration 157.1. That is under the 180 CPU-minutes that a two-core machine allows within CI's 120
minutes, but over the architecture's 125 for the whole run and 115 for hagvco's configuration
(`signoff/pending`, ci_budget). The machine's speed moves these figures: the same func deck took
62 CPU-seconds in the morning and 78 in the afternoon of the day of that run, and the previous full
run (9912ec7, 161.3 CPU-minutes) simulated about 14% more time of the whole VCO. The closed-loop search's logic
runs, the eight mismatch samples and the corners' tune take the largest parts
(`doc/design-notes.md`, CI room).

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one block a file (`vtoi`, `ringreg`, `ring`, `lshift`) and the top `hagvco` |
| `benches/` | plain ngspice decks; `vco_core.inc` is the common bench around the top, `vco.inc` adds a static band code; `search_top.sv` wraps the band search for d_cosim |
| `rtl/` | the band search, one SystemVerilog module a file |
| `flow/` | the band search's configuration of the stock OpenROAD flow, its constraints and its slack report |
| `model/` | the real-number model `hagvco_model.sv`, its sweep bench `hagvco_sweep.sv`, and each corner's figures in `corners/` |
| `measure/` | the Python behind the command benches and the post-processing of the decks; `model.py` the model's fit, its Icarus run and error; `sweep.py`, `corners.py` behind `make sweep` and `make corners` |
| `layout/` | the KLayout scripts of the ring and the level shifter with their shared drawing steps (`canvas.py`), the kit-rule script, the finger merge of the ring's extraction, the layout plot |
| `signoff/` | the configurations, the copy of the locked limits, `pending`, and the crossings' configuration |
| `tests/` | pytest, self-made inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design notes, the design review and its status, layout plots |
