# hagvco: ratiometric ring VCO, 400 to 800 MHz in four bands, IHP SG13G2

## What it is

hagvco is the oscillator of the local-oscillator PLL of a sub-GHz radio. A current-starved
five-stage ring runs on a rail regulated to 1.25·VREF (1.0 V from a 0.8 V reference), and a V-to-I
converter sets the starving current, I_S = 8·VCTRL/R_V. The period is T = N·C_eff·V_eff/I_S + T0
with N = 5, each term measured by the tune bench at every corner (Tuning, below): C_eff is the
stage node's whole capacitance, of which the band's switched MIM is 0 to 48% at tt; V_eff, the
swing that I_S charges, is 0.43 to 0.56 V at tt, under the rail because the starvers leave
saturation at each edge; T0, the inverters' own delay, is 58% of band 0's top period at tt. At DC
and for slow changes of VDD, the frequency follows the regulated rail and R_V, not the supply, and
tracks R_V·C only in part; a 2-bit band bank absorbs the spread. The output is 1.2 V CMOS for the
divider's first flip-flop. A band search in SystemVerilog (below) picks the band before the PLL
locks.

Every figure in this datasheet names its source:

- **full run**: `.ci/run` on a clean clone of commit 416051d with an empty HOME: `signoff run
  signoff/hagvco.toml` at four corners and eight mismatch samples; it ends SIGNOFF PASS. The ring with its band bank and the level shifter
  are drawn and every row simulates them extracted (capacitance only); vtoi, ringreg and the wires
  between blocks are the schematic with estimated wire loads. Marked **(ext)** below.
- **model**: the real-number model `model/hagvco_model.sv` with the figures that the tune bench
  of the full run fitted at each corner. Marked **(model)**.
- **logic**: the band search's Icarus benches around the model and its stock OpenROAD flow, in
  the full run.

## Block diagram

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
    +--------+--------+                   +--------+--------+
             | VRING 1.0 V                         | ICTL = VCTRL/R_V
    +--------v-------------------------------------v--------+
    |  ring: 5 current-starved inverters, 8:1 starvers,     |<-- B1 B0
    |  band bank per stage B0·Cu + B1·2Cu (MIM), off plates |
    |  held by a PMOS from the stage node                   |
    +---------------------------+---------------------------+
                                | RO (0..1.0 V)
                       +--------v--------+
                  EN-->|  lshift         |--> OUT (1.2 V CMOS)
                       +-----------------+
```

## Pins

| pin | kind | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | the only supply |
| EN | input | 1.2 V CMOS | 1: the control current flows, the ring runs, OUT toggles; 0: control current and OUT off, the regulator stays up |
| VREF | input, gate | 0.8 V | sets the ring's rail, VRING = 1.25·VREF |
| VCTRL | input, gate | 0.15 to 0.45 V | frequency control from the loop filter |
| B1, B0 | input | 1.2 V CMOS, static | band code; 0 is the fastest band (least capacitance), 3 the slowest |
| OUT | output | 1.2 V CMOS | clock for the divider's first flip-flop; low when EN is low |

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| VREF | 0.8 V, from a source of about 1 kohm |
| VCTRL | 0.15 to 0.45 V, from a source of about 1 kohm |
| load on OUT | the clock pins of the divider's first flop (sg13g2_dfrbp_1) and the band search's first prescaler flop (sg13g2_dfrbpq_2 after the flow), and 23.6 fF of wire between them (`benches/out_load.inc`) |

Corners of the full run: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, high R and C), ss_hot
(ss, 1.08 V, 85 C, high R and C), ff_cold (ff, 1.32 V, -20 C, low R and C). Mismatch: 8 samples
at tt.

## Electrical characteristics

All from the full run **(ext)**; "mm" is the worst of the eight mismatch samples at tt.

| parameter | conditions | tt | ss_cold | ss_hot | ff_cold | mm | limit |
|---|---|---|---|---|---|---|---|
| lowest frequency (MHz) | band 3, 0.15 V | 278.2 | 188.7 | 220.5 | 356.7 | 288.4 | at most 400 |
| highest frequency (MHz) | band 0, 0.45 V | 1085 | 824.1 | 881.7 | 1338 | 1052 | at least 800 |
| band overlap 0-1 / 1-2 / 2-3 (% of the lower band's span) | | 59.8 / 71.1 / 80.4 | 63.0 / 73.5 / 81.8 | 55.5 / 68.6 / 78.6 | 63.6 / 73.5 / 82.0 | 58.9 / 70.4 / 79.8 | at least 10 |
| linearity, bands 0 / 1 / 2 / 3 (% of span from a line over 5 points) | untrimmed | 3.92 / 3.82 / 3.61 / 3.47 | 3.48 / 3.34 / 3.17 / 3.04 | 4.26 / 4.08 / 3.89 / 3.77 | 3.85 / 3.79 / 3.60 / 3.38 | bands 1 / 2: 3.90 / 3.70 | at most 5 |
| frequency over 1.08 to 1.32 V (%), band 0 / band 3 | 0.30 V | 0.140 / 0.033 | 0.337 / 0.119 | 0.165 / 0.082 | 0.170 / 0.041 | | at most 1 |
| frequency error 200 ns after EN (%), band 3 at 0.15 V / band 0 at 0.45 V | | 0.020 / 0.031 | 0.170 / 0.010 | 0.102 / 0.037 | 0.021 / 0.003 | | at most 1 |
| phase margin, V-to-I loop (deg), 0.15 / 0.45 V | .ac, loop-gain probe | 74.0 / 71.4 | 76.6 / 71.9 | 79.2 / 76.2 | 66.8 / 65.4 | | at least 50 |
| phase margin, rail regulator (deg), lowest / highest ring current | | 76.7 / 77.2 | 77.4 / 77.6 | 79.4 / 79.6 | 75.2 / 75.6 | | at least 50 |
| rail 1 us after a 1 us supply ramp, error against 1.25·VREF (%) | EN on VDD | 0.157 | 0.136 | 0.048 | 0.193 | | at most 2 |
| rail 1 us after release from the zero-current state (%) | EN low | 0.43 | 0.07 | 0.40 | 0.41 | | at most 2 |
| supply power at 800 MHz (mW) | band 1, 0.422 V | 1.913 | | | | | at most 2 |
| phase noise at 1 MHz offset, 800 MHz (dBc/Hz), estimate | | -80.1 | | | | | -90 (stretch, missed) |
| duty cycle at OUT (%) | band 2, 0.30 V | 49.6 | 49.6 | 49.5 | 49.7 | | 47 to 53 (stretch) |
| settled swing at OUT (% of VDD) | band 2, 0.30 V | 100.0 | 100.0 | 100.0 | 100.0 | | at least 90 |
| frequency at 0.30 V, band 2 (MHz) | | 521.5 | | | | | 400 to 800 |
| standby current, EN low (uA) | | 91 | 77 | 79 | 107 | | |
| model against transistors, largest of the 20 points (%) | tune bench | 1.63 | 1.20 | 1.52 | 1.66 | | at most 3 |

OUT's load in every row is the one of the operating conditions: the clock pins of the divider's
first flip-flop and of the band search's prescaler, and 23.6 fF of wire (`benches/out_load.inc`).
The duty is read at VDD/2 (`doc/design-notes.md`, lshift).

## Tuning

Tuning table at tt **(ext)**, MHz:

| band | 0.150 V | 0.225 V | 0.300 V | 0.375 V | 0.450 V |
|---|---|---|---|---|---|
| 0 | 589.4 | 743.7 | 873.0 | 986.3 | 1084.5 |
| 1 | 429.1 | 552.4 | 657.6 | 748.6 | 828.1 |
| 2 | 333.9 | 434.8 | 521.3 | 596.8 | 663.5 |
| 3 | 278.2 | 364.4 | 438.9 | 504.3 | 562.0 |

The gain K_VCO at 0.30 V is about 1.6 GHz/V in band 0 and 0.93 GHz/V in band 3 at tt (from the
table's neighbouring points). The curve bends because each period holds a part that the starving
current does not set: the fit 1/f = a/I + b gives b = 0.55 ns in band 0 at tt, 0.63 ns at ss_cold
and 0.68 ns at ss_hot (full run); the linearity rows hold with it.

The law's terms at each corner, as the tune bench of the full run prints them **(ext)**: C_eff,
V_eff and T0 from the ring alone at two currents a band, loaded as in the top; the MIM from the
kit's cap_cmim at the corner's cap setting, over C_eff.

| corner | C_eff, bands 0 to 3 (fF) | MIM share, bands 1 / 2 / 3 (%) | V_eff, bands 0 to 3 (V) | T0, band 0 / 3 (ns) | T0 over band 0's top period (%) |
|---|---|---|---|---|---|
| tt | 194 / 246 / 298 / 344 | 22.4 / 36.9 / 47.8 | 0.43 / 0.49 / 0.53 / 0.56 | 0.538 / 0.874 | 58 |
| ss_cold | 183 / 233 / 285 / 333 | 25.9 / 42.3 / 54.4 | 0.64 / 0.73 / 0.79 / 0.83 | 0.616 / 1.039 | 51 |
| ss_hot | 191 / 246 / 302 / 352 | 24.6 / 39.9 / 51.4 | 0.47 / 0.53 / 0.58 / 0.61 | 0.673 / 1.162 | 59 |
| ff_cold | 200 / 250 / 301 / 344 | 19.8 / 32.9 / 43.1 | 0.38 / 0.43 / 0.47 / 0.50 | 0.432 / 0.654 | 58 |

Band 0 holds no MIM at all: its frequency is set by the devices' and the wiring's capacitance and
the inverters' delay, so its top spans 824 to 1339 MHz over the corners (1.62:1), where the
spread of R·C alone would be about 1.5:1. Stage 3's PMOS starver keeps 66 to 70 mV at mid-rise in
band 0 at 0.45 V against a saturation voltage of 137 to 178 mV: it works in triode through the
edge, which puts V_eff under the rail.

## Supply sensitivity

Over 1.08 to 1.32 V at 0.30 V control, the frequency moves at most 0.34% (band 0 at ss_cold).
Split of the move (full run): the rail -0.03 to -0.09% (it moves 0.34 to 0.92 mV), the control
current +0.18 to +0.24%, the rest -0.13 to +0.25%. An off band capacitor's lower plate is
held by a PMOS from its stage node, so band 0 starts alike from EN and from a held node (0.000%
apart at ss_cold, plates bench, `doc/review.md`).
These figures are static. The regulator rejects ripple on VDD of some MHz and above only in part,
so that ripple reaches the rail and moves the frequency; no row or bench measures it.

## Start-up and settling

The regulator is on with VDD and starts by itself from the zero-current state (start-up branch
released on sensed bias current); EN then starts the control current and the ring. The frequency
is within 0.17% of its final value 200 ns after EN at every corner. A band change while the VCO
runs is within 0.06% of the new band's frequency 100 ns after the band bits move (1 to 0 and 0 to
3, tt and ss_cold, plates bench).

## Power

1.913 mW from 1.2 V at 800.3 MHz in band 1 (the slowest band that reaches 800 MHz at tt), control
0.422 V, the divider's input and the band search's prescaler excluded (full run). Split from block benches of the first release
at 0.418 V (ring runs of 0ac9d49, the ring before its plate bias): ring with its bias leg 946 uA,
vtoi 373 uA, level shifter 105 uA, regulator about 77 uA.

## Phase noise (estimate)

ngspice has no periodic noise analysis, so the figure is an estimate: -80.1 dBc/Hz at 1 MHz
from 800 MHz (full run), the sum of two parts.

- The ring's own device noise, -100.9 dBc/Hz, in the ring form of Hajimiri, Limotyrakis and
  Lee ("Jitter and phase noise in ring oscillators", IEEE JSSC, 1999): L = N/(8π²Δf²) times the sum
  over one stage's noise sources of the mean of (dφ/dq)² times the source's white density, plus
  the flicker part through the mean of dφ/dq. The impulse sensitivity dφ/dq is measured in the
  running VCO: 36 charge pulses of 1% of C·V into stage 1's node, one at each phase, against a
  run with the same pulse train at zero amplitude, each step the half difference of a +dq and a
  -dq run, and the linearity checked with 2 dq (Gamma_rms 0.487, Gamma_dc -0.076 with
  q_max = 198.8 fF x 0.966 V). Each device's noise is taken from .noise at the waveform's bias at
  each pulse's phase. The stage's NMOS starver (47.7%), inverter PMOS (30.5%) and PMOS
  starver (16.6%) lead it.
- The frequency modulation by the noise of ICTL, the bias lines and the rail, -80.1 dBc/Hz,
  from .noise of those nodes at the operating point.

The estimate leaves out the noise's correlation from stage to stage and between the two parts, the
level shifter's and the divider's noise, and any cyclostationary effect beyond the noise taken at
each phase; stage 1 stands for all five. The stretch target of -90 dBc/Hz is missed by the control
path's noise alone.

## Model

`model/hagvco_model.sv` is the VCO in real-number SystemVerilog for system and logic
simulation. Band b's period is T = N·C_b·V_eff,b/I + T0_b with I = K·(I0 + G·Vctrl), N = 5
stages and K = 8 (the starvers' ratio to the control current). Inputs: `vctrl` (real, V), `en`,
`b1`, `b0`; outputs: `out`, a clock at f, and `f_hz` (real). Its figures are read at time zero
from the file named by `+hagvco_params=FILE`; `model/corners/{corner}.txt` holds those of each
corner, written by the tune bench (a DC run of vtoi for G and I0, the ring alone loaded as in
the top at two currents a band for C_b·V_eff,b and T0_b) and copied by `make corners`.

Figures fitted by the tune bench of the full run **(model)**, against its own transistor points:

| corner | G (uA/V) | I0 (uA) | T0, band 0 / 3 (ns) | largest error (%), where |
|---|---|---|---|---|
| tt | 288.4 | 0.49 | 0.538 / 0.874 | 1.63, band 0 at 0.15 V |
| ss_cold | 264.8 | 0.09 | 0.616 / 1.039 | 1.20, band 0 at 0.225 V |
| ss_hot | 259.2 | 0.42 | 0.673 / 1.162 | 1.52, band 0 at 0.15 V |
| ff_cold | 322.4 | 0.61 | 0.432 / 0.654 | 1.66, band 0 at 0.15 V |

Use: `iverilog -g2012 model/hagvco_model.sv YOUR_BENCH.sv`, then `vvp -n a.out
+hagvco_params=model/corners/tt.txt`. The model has no noise. It settles as the transistors do:
after a change of VCTRL with `tau_ctrl_ns` and after a band change with `tau_band_ns`, the
first-order time constants of the slowest control step and band change of the tune run of the
same corner (full run: 13.2 / 14.9 / 18.8 / 10.1 ns and 2.4 / 2.8 / 4.1 / 1.6 ns at tt, ss_cold,
ss_hot, ff_cold); EN starts it settled.

`make sweep` runs the model over 61 control points a band at each corner; the datasheet's tuning
curves come from there, with the transistors' points beside them:

![tuning curves](tuning_curves.png)

## Band search

`rtl/band_search.sv` (with its prescaler, counter and synchronisers, one module a file) picks the
band before the PLL locks. The band is chosen at the temperature of the search: at the slow
corner, a band chosen at 85 C does not reach targets just under the midpoint of bands 0 and 1
once the die has cooled to -20 C, so the search is run again after the temperature has moved.
With `hold` high the loop holds VCTRL at 0.30 V; OUT clocks a four-flop ripple prescaler (divide
by 16) whose edges a counter counts over W cycles of the 40 MHz reference, so a band counts
f·W/(16·40 MHz). The window crosses into the prescaled domain through a two-flop synchroniser and
the count is read after a synchronised done. The search measures band 2, then band 3 or 1, and
ends on the nearer neighbour of the target's crossing, spending a third window on band 0 only when
bands 2 and 1 both count at or below the target. W, the settling time before each window and the
target count are pins (W = 256 in use).

| figure (full run, **logic**) | value |
|---|---|
| self-checking bench: 69 targets at each corner's model figures (settling included), at W = 256 and W = 32, and each target at least 1.5 counts from every midpoint again from random start phases (700 searches at W = 32, 160 at W = 256); failed checks | 0 |
| reset test: unknown outputs after reset, 324 samples of 5 outputs | 0 |
| routed on sg13g2_stdcell: router DRC markers and antenna violations | 0 |
| setup / hold slack at the slow corner, 5% derate (ns) | 0.491 / 0.259 |
| setup / hold slack at the fast corner, 5% derate (ns) | 0.290 / 0.104 |
| cells | 15,461 um2 at 35% utilisation |

On the transistor VCO **(ext)**, the search runs inside ngspice through d_cosim (Icarus), W =
32, control 0.30 V, with each corner's target the count nearest 600 MHz's (30) at least 1.5 counts
from every midpoint of the bands' counts, which the bench measures first:

| corner | target count (MHz) | margin (counts) | final code | band nearest the target | bands 0 / 1 / 2 / 3 at 0.30 V (MHz) | done after (us) |
|---|---|---|---|---|---|---|
| tt | 31 (620) | 1.53 | 1 | 1 | 873.0 / 657.6 / 521.3 / 438.9 | 2.00 |
| ss_cold | 30 (600) | 1.94 | 0 | 0 | 646.5 / 475.8 / 372.5 / 310.6 | 2.98 |
| ss_hot | 29 (580) | 2.09 | 1 | 1 | 716.2 / 527.2 / 413.0 / 344.7 | 2.95 |
| ff_cold | 29 (580) | 1.86 | 3 | 3 | 1075.2 / 829.0 / 667.1 / 567.1 | 1.98 |

At W = 32 one count is 20 MHz, so a target near the midpoint of two bands (600 MHz at tt lies 0.34
counts from it) can end one band off by rounding alone; the bench keeps 1.5 counts from every
midpoint. In use W = 256 (2.5 MHz a count).

![band search layout](layout_band_search.png)

## Layout

The ring with its band bank (14,306 um2) and the level shifter (503 um2) are drawn by KLayout
scripts from the kit's PCells (`layout/ring.py`, `layout/lshift.py`): five identical stage slices
in one orientation, folded 1-3-5-4-2, a dummy slice at each end, the MIMs over the devices, and
in each slice the two plate-bias PMOS in a well of their own. Both are DRC clean and LVS matched
(`signoff/ring.toml`, `signoff/lshift.toml`, full run); the level shifter's own row reads 99.24,
99.48 and 99.97% of VDD at band 0's top (tt, ss_cold, ff_cold). vtoi and the regulator are not drawn.

![ring layout](layout_ring.png)

![level shifter layout](layout_lshift.png)

## Pending

Every item of `signoff/pending`, in plain words:

- **Quadrature ring.** The differential ring with quadrature outputs, which the specification
  places after this IP, is not built.
- **Phase noise, stretch.** The estimate, -80.1 dBc/Hz at 1 MHz from 800 MHz, misses the
  stretch target of -90 dBc/Hz; the control path's FM noise (-80.1) misses it alone, and the
  ring's own noise (-100.9) lies well under it. A stretch row gates nothing.

Not pending rows but figures to know: the plan's targets for the fixed part of the period (0.45 ns),
for band 0's top at the slow corners (880 MHz), for linearity (4%) and for standby current
(80 uA) are missed, while the specification's rows that they guard are met.
