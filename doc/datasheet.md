# hagvco: ratiometric ring VCO, 400 to 800 MHz in four bands, IHP SG13G2

## What it is

hagvco is the oscillator of the local-oscillator PLL of a sub-GHz radio. A current-starved
five-stage ring runs on a regulated rail, so its frequency follows f = I/(N·C·V) with each term
set on purpose: the starving current I is VCTRL/R_V from a V-to-I converter (times 8 in the
starvers), the swing V is a rail regulated to 1.25·VREF (1.0 V from a 0.8 V reference), and C is
the kit's MIM capacitance. The frequency then tracks R_V·C and a resistor ratio, not the supply;
a 2-bit band bank absorbs the spread of R·C. The output is 1.2 V CMOS for the divider's first
flip-flop. A band search in SystemVerilog (below) picks the band before the PLL locks.

Every figure in this datasheet names its source:

- **full run**: `.ci/run` on a clean clone of commit 53aef0a: `signoff run signoff/hagvco.toml`
  at four corners and eight mismatch samples; it ends SIGNOFF PASS. The ring with its band bank and the level shifter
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
    |  band bank per stage B0·Cu + B1·2Cu (MIM)             |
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
| load on OUT | the clock pin of one sg13g2_dfrbp_1 |

Corners of the full run: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, high R and C), ss_hot
(ss, 1.08 V, 85 C, high R and C), ff_cold (ff, 1.32 V, -20 C, low R and C). Mismatch: 8 samples
at tt.

## Electrical characteristics

All from the full run **(ext)**; "mm" is the worst of the eight mismatch samples at tt.

| parameter | conditions | tt | ss_cold | ss_hot | ff_cold | mm | limit |
|---|---|---|---|---|---|---|---|
| lowest frequency (MHz) | band 3, 0.15 V | 279.4 | 189.5 | 221.3 | 358.3 | 291.3 | at most 400 |
| highest frequency (MHz) | band 0, 0.45 V | 1097 | 831.4 | 892.2 | 1355 | 1075 | at least 800 |
| band overlap 0-1 / 1-2 / 2-3 (% of the lower band's span) | | 58.7 / 71.8 / 79.6 | 62.5 / 74.1 / 81.2 | 54.5 / 69.2 / 77.9 | 62.4 / 74.1 / 81.2 | 57.4 / 70.7 / 78.8 | at least 10 |
| linearity, bands 0 / 1 / 2 / 3 (% of span from a line over 5 points) | untrimmed | 3.92 / 3.84 / 3.58 / 3.45 | 3.49 / 3.35 / 3.16 / 3.03 | 4.13 / 3.99 / 3.84 / 3.68 | 3.78 / 3.84 / 3.57 / 3.38 | bands 1 / 2: 3.96 / 3.69 | at most 5 |
| frequency over 1.08 to 1.32 V (%), band 0 / band 3 | 0.30 V | 0.183 / 0.054 | 0.267 / 0.152 | 0.219 / 0.096 | 0.164 / 0.045 | | at most 1 |
| frequency error 200 ns after EN (%), band 3 at 0.15 V / band 0 at 0.45 V | | 0.012 / 0.064 | 0.137 / 0.113 | 0.092 / 0.089 | 0.008 / 0.061 | | at most 1 |
| phase margin, V-to-I loop (deg), 0.15 / 0.45 V | .ac, loop-gain probe | 74.0 / 71.4 | 76.6 / 71.9 | 79.2 / 76.2 | 66.8 / 65.4 | | at least 50 |
| phase margin, rail regulator (deg), lowest / highest ring current | | 76.7 / 77.2 | 77.4 / 77.6 | 79.4 / 79.6 | 75.2 / 75.6 | | at least 50 |
| rail 1 us after a 1 us supply ramp, error against 1.25·VREF (%) | EN on VDD | 0.157 | 0.134 | 0.049 | 0.193 | | at most 2 |
| rail 1 us after release from the zero-current state (%) | EN low | 0.43 | 0.07 | 0.40 | 0.41 | | at most 2 |
| supply power at 800 MHz (mW) | band 1, 0.418 V | 1.868 | | | | | at most 2 |
| phase noise at 1 MHz offset, 800 MHz (dBc/Hz), estimate | | -78.6 | | | | | -90 (stretch, missed) |
| duty cycle at OUT (%) | band 2, 0.30 V | 48.2 | 47.4 | 47.2 | 49.0 | | 47 to 53 (stretch) |
| settled swing at OUT (% of VDD) | band 2, 0.30 V | 100.0 | 100.0 | 100.0 | 100.0 | | at least 90 |
| frequency at 0.30 V, band 2 (MHz) | | 527.0 | | | | | 400 to 800 |
| standby current, EN low (uA) | | 91 | 77 | 79 | 107 | | |
| model against transistors, largest of the 20 points (%) | tune bench | 1.42 | 1.64 | 1.42 | 1.48 | | at most 3 |

## Tuning

Tuning table at tt **(ext)**, MHz:

| band | 0.150 V | 0.225 V | 0.300 V | 0.375 V | 0.450 V |
|---|---|---|---|---|---|
| 0 | 597.3 | 752.7 | 884.5 | 998.8 | 1097.4 |
| 1 | 431.6 | 555.9 | 661.6 | 752.9 | 833.2 |
| 2 | 337.7 | 439.3 | 526.8 | 603.4 | 670.4 |
| 3 | 279.4 | 365.9 | 440.7 | 506.5 | 564.5 |

The gain K_VCO at 0.30 V is about 1.6 GHz/V in band 0 and 0.94 GHz/V in band 3 at tt (from the
table's neighbouring points). The curve bends because each period holds a part that the starving
current does not set: the fit 1/f = a/I + b gives b = 0.54 ns in band 0 at tt, 0.62 ns at ss_cold
and 0.68 ns at ss_hot (full run); the linearity rows hold with it.

## Supply sensitivity

Over 1.08 to 1.32 V at 0.30 V control, the frequency moves at most 0.27% (band 0 at ss_cold).
Split of the move (full run): the rail -0.03 to -0.09% (it moves 0.34 to 0.92 mV), the control
current +0.18 to +0.24%, the rest -0.11 to +0.18%. Band 0's off band capacitors float (both
switches open) and keep the charge of the start, so band 0's figures move by up to 0.1% from one
start to another (design notes).

## Start-up and settling

The regulator is on with VDD and starts by itself from the zero-current state (start-up branch
released on sensed bias current); EN then starts the control current and the ring. The frequency
is within 0.14% of its final value 200 ns after EN at every corner.

## Power

1.868 mW from 1.2 V at 800.4 MHz in band 1 (the slowest band that reaches 800 MHz at tt), control
0.418 V, the divider's input excluded (full run). Split from block benches at the same point:
ring with its bias leg 946 uA, vtoi 373 uA, level shifter 105 uA, regulator about 77 uA.

## Phase noise (estimate)

ngspice has no periodic noise analysis, so the figure is an estimate: -78.6 dBc/Hz at 1 MHz from
800 MHz (full run), the sum of two parts: the ring's own device noise through its impulse
sensitivity (Hajimiri, Limotyrakis and Lee, JSSC 1999), -84.0 dBc/Hz, and the frequency
modulation by the noise of ICTL, the bias lines and the rail, -80.1 dBc/Hz. The stretch target of
-90 dBc/Hz is missed, by the control path's noise.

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
| tt | 288.4 | 0.49 | 0.532 / 0.869 | 1.42, band 0 at 0.15 V |
| ss_cold | 264.8 | 0.09 | 0.610 / 1.035 | 1.64, band 0 at 0.225 V |
| ss_hot | 259.2 | 0.42 | 0.666 / 1.156 | 1.42, band 0 at 0.225 V |
| ff_cold | 322.4 | 0.61 | 0.428 / 0.652 | 1.48, band 0 at 0.45 V |

Use: `iverilog -g2012 model/hagvco_model.sv YOUR_BENCH.sv`, then `vvp -n a.out
+hagvco_params=model/corners/tt.txt`. The model has no noise and no settling: EN, the band code
and VCTRL act on the next half period.

`make sweep` runs the model over 61 control points a band at each corner; the datasheet's tuning
curves come from there, with the transistors' points beside them:

![tuning curves](tuning_curves.png)

## Band search

`rtl/band_search.sv` (with its prescaler, counter and synchronisers, one module a file) picks the
band before the PLL locks. With `hold` high the loop holds VCTRL at 0.30 V; OUT clocks a
four-flop ripple prescaler (divide by 16) whose edges a counter counts over W cycles of the
40 MHz reference, so a band counts f·W/(16·40 MHz). The window crosses into the prescaled domain
through a two-flop synchroniser and the count is read after a synchronised done. The search
measures band 2, then band 3 or 1, and ends on the nearer neighbour of the target's crossing,
spending a third window on band 0 only when bands 2 and 1 both count at or below the target. W,
the settling time before each window and the target count are pins (W = 256 in use).

| figure (full run, **logic**) | value |
|---|---|
| self-checking bench: 69 targets at each corner's model figures (W = 256) and at tt with W = 32; failed checks | 0 |
| reset test: unknown outputs after reset, 324 samples of 5 outputs | 0 |
| routed on sg13g2_stdcell: router DRC markers and antenna violations | 0 |
| setup / hold slack at the slow corner, 5% derate (ns) | 0.491 / 0.259 |
| setup / hold slack at the fast corner, 5% derate (ns) | 0.290 / 0.104 |
| cells | 15,461 um2 at 35% utilisation |

On the transistor VCO **(ext)**, the search runs inside ngspice through d_cosim (Icarus), W =
32, target count 30 (600 MHz), control 0.30 V:

| corner | final code | band nearest 600 MHz at 0.30 V | bands 0 / 1 / 2 / 3 at 0.30 V (MHz) | done after (us) |
|---|---|---|---|---|
| tt | 1 | 1 | 884.1 / 661.4 / 526.8 / 440.7 | 2.08 |
| ss_cold | 0 | 0 | 651.9 / 477.6 / 376.0 / 311.8 | 3.05 |
| ss_hot | 1 | 1 | 724.1 / 529.8 / 417.2 / 346.1 | 3.05 |
| ff_cold | 3 | 3 | 1088.5 / 834.2 / 674.5 / 569.7 | 2.08 |

At W = 32 one count is 20 MHz, so where the target lies near the midpoint of two bands the code
can end one band off by rounding alone; in use W = 256 (2.5 MHz a count).

![band search layout](layout_band_search.png)

## Layout

The ring with its band bank (13,831 um2) and the level shifter (503 um2) are drawn by KLayout
scripts from the kit's PCells (`layout/ring.py`, `layout/lshift.py`): five identical stage slices
in one orientation, folded 1-3-5-4-2, a dummy slice at each end, the MIMs over the devices. Both
are DRC clean and LVS matched (`signoff/ring.toml`, `signoff/lshift.toml`, full run). vtoi and the
regulator are not drawn.

![ring layout](layout_ring.png)

![level shifter layout](layout_lshift.png)

## Pending

Every item of `signoff/pending`, in plain words:

- **Quadrature ring.** The differential ring with quadrature outputs, which the specification
  places after this IP, is not built.
- **Phase noise, stretch.** The estimate, -78.6 dBc/Hz at 1 MHz from 800 MHz, misses the
  stretch target of -90 dBc/Hz; the control path's FM noise (-80.1) and the ring's own noise
  (-84.0) both miss it. A stretch row gates nothing.

Not pending rows but figures to know: the plan's targets for the fixed part of the period (0.45 ns), for band 0's top
at the slow corners (880 MHz), for linearity (4%) and for standby current (80 uA) are missed,
while the specification's rows that they guard are met; band 0's unswitched capacitors float
and keep the charge of the start: band 0 read 0.6 to 0.8% faster at ss_cold when the ring was started from a held node with EN high than from EN (design notes).
