# Design notes

Each failure met while designing the blocks, with its cause and the fix. Figures are from block
benches run with `signoff sim` at the corner named.

## vtoi

- **Mirror in triode.** The first cascode bias diode (2u/1u) left the mirror devices at a
  source-drain voltage of 0.13 V, in triode, so ICTL read 0.8% under the R_V leg and moved 2.5%
  with its output voltage. A narrower, longer diode (1u/1.2u) and longer cascodes (80u/0.4u) fixed it.
- **Input device in triode at 0.15 V.** 1u/2u loads put the OTA's diode node at 0.48 V and the
  VCTRL-side input device 60 mV into triode; ICTL tracked VCTRL 6% high. Wider loads (4u/2u) and
  a narrower pair (20u/1u, more source-gate voltage) fixed it.
- **Longer pair cost phase margin.** A 40u/2u pair added 4 dB of OTA gain, but its gate
  capacitance on the R_V node brought that pole down to about 60 MHz, and the margin at 0.45 V
  fell to 55 degrees. We went back to 20u/1u.
- **OTA output at its ceiling.** At 0.15 V control a 10u/0.5u gain device with 1 kohm
  degeneration needed 0.40 V of gate, pushing the output-side input device into triode. A 40u/1u
  gain device needs 0.33 V.
- **Restart overshoot.** Slewing the compensated gain gate up from ground at 10 uA into 1.2 pF
  takes too long for the settling row, so EN low now parks the gate on a replica bias (NBIAS)
  instead of grounding it. The OTA still drives its whole tail while the mirror gate falls from
  VDD, and ICTL overshoots 13 to 20% for about 30 ns after EN at 0.15 V control. Parking the gate
  at the 20 uA point rather than 40 uA reduced the overshoot from 38%; it is not removed.
- **EN off differs from the plan.** The cascode gates are not cut with EN low: cutting them would
  make the gate fall 0.7 V on 5 uA at every enable. The tail, the gain device's source and the
  mirror gates are switched instead, and ICTL is 0.2 nA at tt with EN low.
- **R_V for the slow corners.** With R_V at 3.75 kohm, ICTL at 0.45 V was 108 uA at ss_cold,
  where rppd sits 10% high, so a ring planned for 120 uA ran about 10% slow there. R_V is now
  3.4 kohm (2u x 26.1u): ICTL at 0.45 V is 119.4 uA at ss_cold, 117.2 uA at ss_hot, 130.4 uA at
  tt and 145.7 uA at ff_cold (`vtoi_dc`).
- **Mirror device at its edge.** After the R_V change the mirror devices kept only 26 mV above
  their Vdsat at 0.45 V, ss_cold (`vtoi_dc`). Each mirror device now has 0.8 kohm of rppd in its
  source (about 0.1 V at 120 uA, for noise and matching), and the cascode diode is longer
  (1u/2.7u) so that the cascode gate moves down with it. The mirror then keeps 138 mV and the
  cascode 168 mV at ss_cold. At ss_hot the cascode keeps 100 mV, and ICTL moves 2.3% as its
  node goes from 0.3 to 0.75 V (0.9% before); the ring holds that node at 0.39 to 0.47 V.

## ringreg

- **Latched operating point.** A 2u/2u PMOS load sat 0.8 V below VDD, put the feedback input
  device in triode, and the loop latched with VRING at 1.19 V. A wide load (5u/1u) fixed it.
- **Line regulation of -0.6%.** The sg13_lv NMOS Early voltage is only 1.2 to 2.3 V at the
  pair's drain voltages, even at L = 2 um, so the OTA gain is about 25 and the error follows the
  difference of the two halves' drain voltages. A 2u/2u pair and a load whose source-gate voltage
  equals the pass device's at mid load brought it to -0.05% and +0.08% at the two ring loads.
- **Injector leakage.** Driving the start-up injector straight from its sense node (0.04 to
  0.13 V in operation) leaked nanoamperes into the pass gate and moved the line regulation by
  0.03%. Two inverters now hold START at 0 V.
- **Supply-dependent release threshold.** A weak PMOS reference with its gate on VSS grew 2.25
  times from 1.08 to 1.32 V at ss_cold, crossed the copy of I_B, and left the start-up half on
  (VRING 22 mV high). The reference is now an NMOS gated by VREF.
- **Narrow copy device.** A 1.6u copy of the 8u bias diode lost about half its current at
  ss_cold through the narrow-width threshold shift, so the release point sat at 100% of I_B. The
  copy is now identical to the diode and the ratio is set in the PMOS mirror.
- **Rail droop on enable.** The ring's start on EN steps the rail load from the bleeder alone to
  up to 0.45 mA. With the OTA's tail at 1 x I_B, the pass gate slewed for about 20 ns, the rail fell
  from 0.80 to 0.69 V, and it came back with the loop's 40 ns time constant: at ss_hot it was still
  0.5% low 200 ns after EN, and because the ring's delay follows its rail about 3.5 times over,
  settle_high read 1.87% (the whole `signoff run` of the first circuit). The OTA is now sized at
  2 x I_B (pair, loads and tail doubled, same voltages), which doubles the slew and the crossover
  (`reg_loop`: 12 MHz at tt, 17 MHz at ff_cold). The loop with EN low then had 50 degrees at
  ff_cold, so the bleeder went from 25 to 40 uA (56 degrees).
- **Slow start from zero.** At ss_cold the rail was still 1.6% low 1 us after release, because
  the tail at threshold current had to slew the pass gate through 2 pF. A pass-gate pull-down
  inside the start-up (XSU10) and a 1 pF Miller capacitor fixed it.
- **Bench artefact.** `.ic` with `uic` left the Miller capacitor's inner node and the devices'
  internal nodes at 0 V, and the zero state then started itself with no start-up. The zero-state
  benches use `.ic` without `uic`: the nodes are held through the operating point and released
  at t = 0.
- **Rail 1.5% high with EN low.** On the 1.0 V rail with the first OTA (10u/1u loads), the
  loads' source-gate voltage (0.52 V) sat 0.21 V above the pass device's with EN low (0.31 V),
  and with the OTA's gain of about 18 the rail stood 1.5% above 1.25·V(VREF) and moved 3.3 mV
  over the supply range (`reg_dc`, ss_hot). Wider loads (40u/1u, 0.41 to 0.46 V) sit between
  the pass device's source-gate voltages with EN low and at full load.
- **Wide input pair lost gain at full load.** A 40u/4u pair in weak inversion raised the tail
  node, so at full load the output-side input device had under 0.2 V across it, the OTA's gain
  fell from 23 to 17 dB and the line regulation at full load rose to 3.3 mV (`reg_loop` and
  `reg_dc`, ss_hot). Its gate capacitance also put a pole at the divider's tap (4 kohm), and the
  margin with EN low fell to 30 degrees at ff_cold. The pair stays 4u/2u.
- **Slow recovery at 80 mV dropout.** With 80 mV across it the pass device's gm/gds is only 3
  at full load and 85 C, so the Miller capacitor barely splits the poles. A 1000u/0.2u pass
  device with a 1 pF Miller capacitor and a 2 x I_B tail crossed over at 3.4 MHz at ss_hot and
  full load, and the rail took 187 ns to come within 1 mV after a 0.9 mA step (`reg_ripple`,
  ss_hot). A 4 x I_B tail reached only 4.8 MHz there, and cost margin with EN low (57 degrees
  at ff_cold) and 20 uA of standby current. The pass device is now at minimum length (a third
  of the gate capacitance), the Miller capacitor 0.5 pF, and the tail 1 x I_B plus four times
  the current of a 1/300 replica of the pass device: 8.7 MHz and 78 ns at ss_hot, with 60 to
  70 degrees with EN low. A 1/150 replica gave 10.7 MHz and 61 ns, but 58 degrees with EN low
  at ff_cold and twice the extra current at full load (62 uA).
- **More decoupling, no less droop.** Raising the rail capacitor from 5 to 10 pF took the margin
  with EN low at ff_cold from 60 to 49 degrees, and the droop when the ring starts grew,
  because the rail pole falls with the loop that must catch the step (`reg_loop`, `reg_ripple`).
  The rail keeps 5 pF.
- **IBIAS 33% high.** The IBIAS mirror's drain sits about 0.6 V above the bias diode's, and at
  L = 1 um that gave 13.4 uA for 10.3 uA in the diode at tt (`reg_dc`). The mirror device is
  now 0.8 times the diode's width.

## ring

- **Wide single fingers.** Starvers drawn as one 40 to 240 um finger gave currents far from the
  hand estimate, because the kit's model mis-handles very wide single fingers. Every device is
  now split into fingers of at most 5 um.
- **Parameter names.** Subcircuit parameters called ln, lp and ld collided with names that the
  netlist already used, and ngspice silently took the wrong value. The sizes are now written out
  on each device.
- **Band switch too slow.** A 6u switch on Cu gave R_on·Cu above 3 ps at ss_cold. The switches
  went to 8u (Cu) and 16u (2Cu) at minimum length: 1.95 ps at tt, 2.54 ps at ss_cold
  (`ring_switch` bench). With the 1.0 V rail's larger bank they are 16u and 32u: 2.18 ps at
  tt, 2.83 ps at ss_cold, 1.63 ps at ff_cold and 3.32 ps at ss_hot, over the 3 ps budget there;
  the supply rows that the budget protects are met at ss_hot, and wider switches would slow
  band 0, so they stay.
- **Ring limited by its inverters.** Fitting 1/f = a/I + b to the ring-alone staircase
  (`ring_tune`) gives b = 0.95 ns at tt and 1.27 ns at ss_cold in band 0. This part of each
  delay is the inverters' own on-resistance times the node capacitance (about 114 fF in band 0,
  mostly devices), and the starving current does not set it. It caps band 0 and bends every
  band's line. V_eff came out at 1.17 to 1.30 V at tt and about 2 V at ss_cold, well above the
  plan's 1.05 V. Recorded attempts on coverage_high and linearity:
  1. 27 sizings of inverters and starvers on the 0.8 V rail: best band 0 top at ss_cold
     591 MHz.
  2. The ring alone on a 0.9 V and a 1.0 V rail at ss_cold, band 0: 690 MHz (linearity 5.7%)
     and 826 MHz (4.1%). A higher rail is an architecture change, and at 1.08 V supply it
     would leave the pass device 80 mV. It is not adopted.
- **Ring on the 1.0 V rail: starvers do not set the current.** With the first circuit's
  sizes on 1.0 V, the stage-3 PMOS starver (240u/0.3u) peaked at 360 uA against an I_S of
  484 uA at ss_cold: its drain dipped only 90 mV, and the 15u inverter PMOS, with 0.43 V across
  it and its gate still 0.1 V above ground at mid-edge, set the current. The ring draws 1.6
  times I_S at the bottom of the band and the band spans 1.8:1 instead of 3:1. Attempts on
  coverage and linearity on the 1.0 V rail, each with the corner's own ICTL from R_V = 3.4 kohm
  (ring alone with the level shifter and the divider, band 0, ring_tune's load and wires):
  3. Starvers with headroom (L = 1 um, 4:1, 40u and 80u), first circuit's inverters, ss_cold:
     365 to 688 MHz, linearity 8.0%, b 0.78 ns; drain dip 145 mV (P) and rise 260 mV (S).
  4. First circuit's sizes, ss_cold: 444 to 807 MHz, 4.2%, b 0.76 ns; with 5:1 starvers 531 to
     893 MHz, 5.1%, b 0.75 ns. The 0.50 ns that the 1.0 V plan took for this ring is not what
     the fit gives on these points.
  5. Band bank, C0 and wire loads removed, 5:1: b = 0.60 ns at ss_cold (top 1224 MHz, 5.1%).
     The fixed part is the stacked inverters' own delay at 1.0 V and ss, so no band plan brings
     b to 0.45 ns at ss_cold or ss_hot.
  6. Inverters 0.7 to 2 times the first circuit's with 5:1 to 7:1 starvers, ss_hot: linearity
     7.8% down to 4.4%, b 0.70 to 0.78 ns. Larger inverters straighten the line and cost
     current per MHz.
  7. rppd (0.5 and 1 kohm) in the bias diodes' sources, to expand I_S with control: 8.6 and
     9.3% at ss_hot. The starvers in weak inversion gained as much current at the bottom of the
     band as at the top. Rejected.
  8. Starvers twice as wide at the same ratio: 1.8 to 3.4% at ss_hot, but each band spans only
     1.2 to 1.4:1 because the inverters, not the starvers, then set the current. Rejected.
  9. Starvers in strong inversion (L = 0.5 um, 10u and 20u diodes), inverters 1.6 times: dip
     200 mV and rise 300 mV, span 2:1, but band 0 at ss_hot tops out at 682 to 800 MHz on
     633 to 725 uA, 4.0 to 5.2%.
  10. Inverter PMOS 24u/0.13u, NMOS 12u/0.18u, 7:1 starvers at 0.3 um, bank 50 and 101 fF
     (`ring_tune`, signoff sim): ss_hot band 0 top 989 MHz, linearity 4.77, 4.45, 4.21 and
     4.05% in bands 0 to 3; tt 4.31, 4.11, 3.84 and 3.68%.
  11. Adopted: inverter NMOS 20u/0.18u (the falling edge's on-resistance was the larger part of
     b), 8:1 starvers, the VBP leg at ICTL/2, bank 54 and 108 fF. Figures in the table below.
- **Bias ripple.** With 24 x 24 um MIM on VBN and VBP the bias nodes still move 0.5 to 0.9% of
  their value each period, against the plan's 0.2%. The frequency error that follows is inside
  the settling and supply rows at tt, so the decoupling was left as it is.
- **Adopted ring on 1.0 V** (attempt 11; `ring_tune`, signoff sim, each corner's own ICTL of
  40 to 146 uA). Band 0's top and band 3's bottom are the coverage edges; b is the fit's fixed
  part in band 0.

  | corner | band 0 top (MHz) | band 3 bottom (MHz) | linearity, bands 0 to 3 (%) | b (ns) | least overlap (%) |
  |---|---|---|---|---|---|
  | tt | 1172 | 272 | 3.82, 3.67, 3.48, 3.36 | 0.48 | 57 |
  | ss_cold | 911 | 188 | 3.33, 3.13, 3.00, 2.90 | 0.54 | 59 |
  | ss_hot | 973 | 219 | 4.15, 3.94, 3.77, 3.66 | 0.59 | 51 |
  | ff_cold | 1417 | 344 | 3.73, 3.64, 3.43, 3.29 | 0.39 | 62 |

  Band 0 at ss_hot misses the 4% target by 0.15%, and b misses 0.45 ns at both slow corners
  (attempt 5). The ring draws 1.11 uA per MHz in band 1 at 800 MHz, tt, well above the plan's
  0.54, because the 1.0 V rail needs inverters sized for the slow corners.
- **Bias ripple on 1.0 V.** VBN moves 0.5 to 1.1% and VBP 0.4 to 0.9% each period (band 0 to
  band 3, every corner), against 0.2%. The kick is the starvers' gate-drain charge on each
  edge; a 40 x 40 um MIM on VBN (in a ring-alone run at tt) took band 3's VBN ripple only from
  0.99 to 0.67%, and 0.2% would need about 15 pF a line, more MIM than the ring's area budget
  holds. Not met.
- **Starver headroom on 1.0 V.** In `ring_tune` the stage-3 PMOS starver's drain dips 81 to
  164 mV below the rail and the NMOS starver's drain rises to 192 to 338 mV (band 0 at the top
  of the control to band 3 at the bottom, all corners), against 80 and 120 mV in the first
  circuit. The NMOS side gained the most; the PMOS starver is still near triode at the top of
  band 0, because a starver sized for more headroom (attempts 3 and 9) left band 0 short of
  880 MHz at ss.

- **Band plates.** An off band capacitor's lower plate (U for Cu, T for 2Cu) had no DC path
  but its switch's drain junction and leakage. `benches/plates.sp` (`signoff sim
  signoff/hagvco.toml plates --corner C --samples 0`, whole VCO, extracted ring, 0.30 V) runs
  band 0 from EN and from a held start (EN already high, stage 1 and all ten plates held at VSS
  through the operating point, released at 10 ns), and band changes 1 to 0 and 0 to 3 from the
  band pins' 50 ohm sources. On the ring of 53aef0a it read:

  | corner | band 0 from EN (MHz) | held start (MHz) | apart | U plates, band 0 (V) |
  |---|---|---|---|---|
  | tt | 884.63 | 886.59 | +0.22% | -0.18 to 0.64, mean 0.23 |
  | ss_cold | 652.41 | 654.75 | +0.36% | -0.30 to 0.55, mean 0.12 |

  The plates swing below VSS, so the switch's drain junction conducts on each swing and sets a
  level that depends on how the ring started. Fix: a PMOS from each stage node to each of its
  plates, gated by the band bit. With the bit low (band off) it conducts while the node is high,
  so the plate's top settles at the node's top, VRING, and the plate swings from about 0.15 V up
  to it; with the bit at VDD it is off (80 mV or more above the node at 1.08 V). A PMOS from
  VRING to the plate would centre the plate on VRING instead, and its top would pass VDD.
- **Plate bias attempts** (ring alone, band 0, 100 uA, 300 ns, frequency over the last 16
  periods, the schematic at tt; no bias device: 1037.3 MHz; the first row from `ring_band0`'s
  60 ns, against 1035.4 MHz there):

  | plate device (U / T) | band 0 (MHz) | against none | why |
  |---|---|---|---|
  | node to plate, 0.3u/2u, 0.6u/2u | 944.1 | -8.8% | gate capacitance of 0.6 and 1.2 um2 on node and plate while the node is high |
  | node to plate, 0.15u/4u, 0.15u/2u | 995.7 | -4.0% | as above, less gate |
  | node to plate, 0.15u/2u, 0.15u/1u | 1018.5 | -1.8% | |
  | node to plate, 0.3u/1u, 0.3u/0.5u | 1016.1 | -2.0% | twice the width, twice the gate |
  | node to plate, 0.15u/1u, 0.15u/0.5u | 1030.5 | -0.65% | |
  | node to plate, 0.15u/0.6u, 0.15u/0.3u (adopted) | 1033.7 | -0.35% | |
  | node to plate, 0.15u/0.5u, 0.15u/0.25u | 1036.6 | -0.07% | |
  | VRING to plate, 0.15u/4u, 0.15u/2u | 1037.0 | -0.03% | the plate swings 0.44 to 1.32 V, above the slow corners' 1.08 V supply, and the device's drain junction is forward by 0.3 V at each top |

  The first attempt ran the whole plates bench at ss_cold on its extraction (band 0 589.95 MHz
  against 652.41). A MOS of resistance R and gate capacitance C has R·C = L²/(mu·V_ov), so a
  long device cannot be both slow and light; the adopted one is short and narrow. Its
  resistance with the gate at 0 and the node at 1.0 V is 54 kohm at tt, 51 at ss_cold, 42 at
  ff_cold and 72 at ss_hot (2Cu's device half that); with the gate at VDD it leaks 0.02 to
  0.9 pA (`ring_switch --schematic`). Stage slices stay identical.
- **Plates biased** (`plates` bench at 87e2684; band 0 at 0.30 V):

  | corner | from EN (MHz) | held start | apart | 1 to 0: error from 100 ns | 0 to 3: error from 100 ns | U plates, band 0 (V) | T plates (V) |
  |---|---|---|---|---|---|---|---|
  | tt | 873.82 | 873.74 | -0.009% | 0.051% | 0.001% | 0.20 to 1.00, mean 0.60 | 0.17 to 1.00, mean 0.59 |
  | ss_cold | 646.56 | 646.56 | 0.000% | 0.0001% | 0.0001% | 0.19 to 1.01, mean 0.60 | 0.15 to 1.02, mean 0.58 |

  The errors are the largest single period from 100 ns after the bits move to the final window,
  against the mean of the last 16 periods of that band; single periods carry about 0.05% of
  numerical jitter at tt. At ss_cold both starts end in the same periodic sequence of steps and
  agree to ten digits; at tt they differ by the jitter. The held start's first period runs 3.5%
  (tt) and 3.0% (ss_cold) fast, and its periods stay within 0.2% from 16 and 17 ns after
  release; after the change 1 to 0 the first period is 0.4% (tt) and 2.0% (ss_cold) off, and
  within 1% from 2 ns. The bench costs 5.5 CPU-minutes at tt and 4.1 at ss_cold (1.58 us of
  simulated time; `/usr/bin/time`). In func (tt, band 2, B0 off) the U plates now swing 0.23
  to 0.99 V around 0.61 V and the T plates, switched on, stay within 8 mV of VSS (`signoff sim
  signoff/hagvco.toml func --corner tt --samples 0`, which now prints them); the U plates swung
  -0.19 to 0.60 V before.
- **What the plate bias costs** (87e2684 against the full run of 53aef0a, `signoff sim
  signoff/hagvco.toml BENCH --corner C --samples 0`, extracted ring): band 0 at 0.30 V runs
  1.2% (tt) and 0.9% (ss_cold) slower, from the devices and their wiring (layout, below).

  | figure | 53aef0a | 87e2684 |
  |---|---|---|
  | tune tt, band tops at 0.45 V (MHz) | 1097.4 / 833.2 / 670.4 / 564.5 | 1084.5 / 827.9 / 663.5 / 562.0 |
  | tune tt, coverage_low (MHz), overlaps (%) | 279.4; 58.7 / 71.8 / 79.6 | 278.2; 59.8 / 71.2 / 80.4 |
  | tune tt, linearity (%), model (%) | 3.92 / 3.84 / 3.58 / 3.45; 1.42 | 3.94 / 3.85 / 3.57 / 3.45; 1.64 |
  | tune ss_cold, coverage_high / low (MHz) | 831.4 / 189.5 | 824.3 / 188.6 |
  | tune ss_cold, overlaps (%) | 62.5 / 74.1 / 81.2 | 63.0 / 73.5 / 81.8 |
  | tune ss_cold, linearity (%), model (%) | 3.49 / 3.35 / 3.16 / 3.03; 1.64 | 3.48 / 3.36 / 3.16 / 3.03; 1.22 |
  | supply ss_cold, dfs_b0 / b3 (%) | 0.267 / 0.152 | 0.291 / 0.154 |
  | func tt, f (MHz), duty (%) | 527.0, 48.2 | 521.5, 48.2 |

  coverage_high at ss_cold keeps 3.0% over 800 MHz (3.9% before). The model's worst point at
  tt is band 0 at 0.15 V.
- **Starver comments.** The cell said "L = 0.3 um keeps DIBL off the ratios"; the NMOS starver's
  current rises 14% from 0.25 to 0.4 V of drain (DC sweep, tt, 100 uA into the diode; 15% at
  ss_cold), and at mid-rise the PMOS starver keeps about 95 mV against a saturation voltage near
  150 mV (P6); the tune bench now reads 69 mV against a vdss of 162 mV at band 0's top and 116
  against 135 mV at band 3's bottom (stage 3, tt). The comments now say that I_S = 8·ICTL holds
  only as a mean. The starvers are unchanged.
- **Lesson for the next ring.** A starver wide enough for band 0's top at the slow corners has a
  drain of several hundred femtofarads, which shares charge with the stage node at each edge; the
  starver then works in triode through the edge and the inverter's own delay sets T0, 58% of
  band 0's top period at tt. The next ring (the quadrature variant) gets starvers sized from
  their margin at mid-edge, read in its first characterisation at ss_cold, before its band plan.
- **R_on·Cu at ss_hot.** `ring_switch --schematic` reads 2.18 ps at tt, 2.83 at ss_cold, 1.63
  at ff_cold and 3.32 ps at ss_hot, where Cu is 10% high and the switch slowest; the switches
  were sized at ss_cold. Not changed: the supply rows, which the 3 ps budget protects, are met
  at ss_hot (0.219 and 0.096% in the full run of 53aef0a), and wider switches add off-drain
  capacitance to band 0, whose top is the tightest row.

## lshift

- **Duty cycle 38%.** A symmetric NAND after the cross-coupled shifter switched late on the slow
  rising edge of X. Skewing the NAND (4u pull-downs, 1u pull-ups) moved the low trip point onto
  that edge, and the duty cycle at the divider input is 48.8% ring-alone at tt.
- **Duty at the edge of its stretch row, on a load lighter than in use.** OUT drove one divider
  clock pin and no wire; in use it drives the divider's first flop, the band search's first
  prescaler flop and the wire between them (`benches/out_load.inc`: 23.6 fF of wire from a
  floorplan and the kit's metal figures, both clock pins on the bench's digital supply). Duty
  (`signoff sim signoff/hagvco.toml func --samples 0`, tree of 0cdb22a, crossings at VDD/2, 16
  settled periods from 260 ns) read 48.20, 47.36, 47.21 and 48.96% at tt, ss_cold, ss_hot and
  ff_cold; the same deck with the new load, same cells, 48.67, 47.87, 47.81 and 49.35%. Cause:
  X, the node OUT follows, rose through two squarer stages (A, then AB on MLN2, Y falling) and
  then the 1 um latch PMOS, and fell through one stage and MLN1: at tt X rose 325 ps after RO's
  rise and fell 232 ps after its fall, 93 ps apart (146 ps at ss_hot), and the skewed gate and
  the output stage took back all but 16 ps (35 ps at ss_hot), an amount that moved with the
  corner. Fix: MLN1 on AB and MLN2 on A, so the extra squarer stage stands in front of the fast
  edge and the latch's slow pull-up follows the earlier one; OUT is then RO's complement. The gate's
  pull-up MGP1 then sets the level. Three attempts, on the level shifter alone with RO and VRING
  replayed from the whole VCO's func runs and OUT on the new load (a design run, not one of the
  project's benches; tt, ss_hot, ss_cold, ff_cold):
  inputs swapped with MGP1 at 1 um, drawn and extracted, 51.33, 51.72, 51.73, 51.01%; at 2 um on
  the schematic 48.67, 48.32, 48.61, 48.87%; at 1.5 um drawn and extracted 49.59, 49.48, 49.65,
  49.62%. The old cell on that bench read 48.70% at tt (the whole VCO 48.67%). With 1.5 um,
  `signoff sim ... func` reads 49.60, 49.64, 49.47 and 49.68% (tt, ss_cold, ss_hot, ff_cold;
  frequency 521.48, 372.52, 413.13, 666.88 MHz, within 0.07 MHz of before; swing 100.0%), 16
  rising crossings in each window at 0.3, 0.5 and 0.7 VDD alike, the levels at the rails; duty
  51.0 to 51.5% at 0.3 VDD and 47.3 to 48.3% at 0.7 VDD. On the replay bench the far pin's edges
  lag OUT's by 1.2 to 1.3 ps. OUT's 20-80% edges into the load: 47 / 50 ps at tt, 76 /
  80 ps at ss_hot (rise / fall). `lshift_band0` (`signoff/lshift.toml`, now with the same load
  beside its whole toggling flop): settled swing 99.24, 99.48 and 99.97% at tt, ss_cold and
  ff_cold, against 99.99, 99.96 and 99.89% in the last full run. Power at 800 MHz
  (`signoff sim ... power --corner tt`) 1.913 mW against 1.879 mW in the last full run: the wire's
  C·V²·f is 27 uW of the 34 uW.

## layout

- **Gate contacts off the poly.** The ring's first draw ended each poly gate bar at the outer
  fingers' edges, so the end contacts of the 0.13 and 0.25 um devices stuck out of the poly
  (Cnt.g, Cnt.d), and a Metal1 gate bar stopped 0.13 um past its via (V1.c1). The bar now runs
  at least 0.15 um past the outer finger centres and 0.2 um past the via (`signoff run
  signoff/ring.toml --only drc`).
- **PMOS rows out of reach of the well tie.** With one well tie at the top, the inverter and
  dummy PMOS were 24 um from it (LU.a). A second tie row now runs at the bottom of the well.
- **Stage nodes at 87 fF of wire.** Every node first ran on a full-width Metal4 track (150 um)
  beside the next node's track, and its risers climbed the whole slice beside the input riser.
  The extracted ring ran band 0 at 397 MHz against 939 MHz on the schematic (`ring_band0`,
  100 uA, tt), with 31 fF between neighbouring nodes. The loop now visits the slice positions
  1-3-5-4-2 and each node's track is only as long as the longest hop (two slices), the tracks
  sit at mid-height 1.2 um apart, the node risers are 2 um apart, and the inverters sit beside
  them. Each node now carries 18 to 19 fF of wire, and band 0 runs 830 MHz at tt.
- **Level shifter at 2 GHz at ss_cold.** OUT stopped toggling on the extracted level shifter,
  and the divider flip-flop stopped on the schematic (`lshift_band0`, ss_cold). Band 0 tops out
  near 1 GHz there, so the bench's input frequency is now set by corner: 2 GHz at tt and
  ff_cold, 1.5 GHz at ss_cold.

- **Wire estimates refused by LVS.** The ring on the 1.0 V rail carries its wire estimates as
  `cparasitic` in the cell, and LVS refuses them as ideal elements (`signoff run
  signoff/ring.toml --only lvs`). `layout/ring.py` now also writes the cell without them to
  `build/layout/ring.spice`, which is the ring's schematic in `signoff/ring.toml`; schematic
  figures take `-D ring_schematic=cells/ring.spice`.
- **PMOS starvers out of reach of the well ties.** The 480 um starver in four rows made the well
  44 um tall, and its middle rows were more than 20 um from both tie rows (7 LU.a, drc). A third
  tie row now runs between the second and third starver rows.
- **Band MIM plates too close.** With Cu at 6 um and 2Cu at 8.5 um side by side, their
  TopMetal1 plates were 1.02 um apart (TM1.b, 1.64 um); 2Cu moved 0.7 um right.
- **Stage nodes on the new sizes.** The first draw on the new cell, with the band MIMs over the
  NMOS starvers and the inverter pair 30 um apart across the switch and load rows, gave 22.8 to
  23.7 fF per stage node, 67 fF on each P and 26 fF on each S (`signoff extract`), and band 0 at
  100 uA ran 931.6 MHz at tt against 1012.3 on the schematic (`ring_band0`). Moving the MIMs up
  to the inverter NMOS took the nodes to 22.5 fF, node tracks on Metal5 at minimum width and
  2 um apart to 21.9 fF. The inverter NMOS now sits at the top of the NMOS rows and the
  inverter PMOS at the bottom of the well, the load copy beside each, and the MIMs below with
  their top-plate islands on the node riser at the load copy's gate: 18.1 to 19.9 fF. The
  starver drains grew (68 fF on P, 26 fF on S).
- **What the wiring costs.** The same schematic run at tt with the extracted loads added to
  VSS one kind at a time: 22.5 fF on each stage node alone gives 873.6 MHz (-13.7% from
  1012.3), 67 fF on each P alone 1020.9 MHz (+0.9%) and 24 fF on each S alone 1034.1 MHz (+2.2%).
  The starver drains' capacitance does not slow the ring: it holds the drain while the inverter
  draws its edge. Only the stage nodes' wiring costs frequency, about 0.7% a femtofarad.
- **Extracted ring against the schematic** (`ring_band0`, band 0, 100 uA, 1.0 V rail; the
  schematic with its wire estimates; the final draw from `signoff run signoff/ring.toml`):

  | corner | schematic (MHz) | first draw (MHz) | final draw (MHz) | final against schematic |
  |---|---|---|---|---|
  | tt | 1012.3 | 931.6 | 955.6 | -5.6% |
  | ss_cold | 818.8 | 737.4 | 755.7 | -7.7% |
  | ff_cold | 1142.6 | 1076.4 | 1105.8 | -3.2% |

  Each node's track is padded to the longest hop (38 um) so the five nodes match; Metal5 costs
  0.065 fF/um there, so unpadded tracks would save 0 to 1.2 fF a node at the cost of that
  matching.

- **Rule-script tests behind the script.** `tests/test_rules.py` broke only M1.e, M3.f and TM2.bR
  of the eleven wide-line rules, so a rule in `layout/rules.py` that read the wrong layer, width or
  run would have passed, and the module skipped itself where klayout was missing. Each rule now has
  a breaking case, one 5 nm grid step over its width and its run and one step under its space,
  which must report that rule and no other, and a legal twin of three pairs, each with one of the
  three exactly at the kit's limit, which must report nothing. A missing klayout fails every case.
  `rules.py` passed all 22 unchanged. Seven errors planted one at a time in a scratch copy of it
  (M4.e's width 0.40 um, M2.f's run 10.1 um, M1.f's space 0.61 um, Metal5 read on Metal4's layer,
  the width or the run taken as "at least" instead of "above", TM2.bR's space 4.9 um) each failed
  at least one case. The script opens each layer by half the width plus one grid step, so it takes
  a line up to 2 nm wider than a rule's width as narrow, where the kit's own deck opens by exactly
  half; no line on the 5 nm grid has such a width, so the script is left as it is. The module runs
  28 klayout processes, about 47 s.

- **Plate bias devices above the load copy.** The two PMOS first stood in the ring's well, a row
  above the load copy; the plates' risers then climbed 33 to 37 um from the switches, and the
  extraction gave U 6.1 fF, T 3.7 fF and each node 0.6 fF more wire. Band 0 at 100 uA, tt (ring
  alone, 300 ns, merged extraction) fell from 957.0 to 921.6 MHz (-3.7%), of which the devices
  themselves cost 0.35%. They now stand in a well of their own between the switches and the load
  copy, tied to VRING at each slice's left edge: U 2.6, T 1.1 and the node 0.9 fF more than at
  53aef0a, 943.2 MHz at tt (-1.4%) and 746.7 against 756.0 MHz at ss_cold (-1.2%). The row
  adds 3.1 um above the switches; the rows above it move up with the upper substrate tie, so
  LU.b stays clean, and without that tie (`ring_no_tie`) the script reports 20 violations.
- **Narrow PMOS in the PCell.** At W = 0.15 um the PCell draws 0.3 um contact heads, and a gate
  bar at the usual height would sit 0.07 um from the strips' Metal1; each gate is contacted
  above the heads on a poly neck, and the two gate bars run one above the other, since B0 and
  B1 both come from the left. The two devices' pSD came 0.14 um apart (pSD.b); the U device
  moved right. `signoff run signoff/ring.toml --only drc,lvs`: clean and matched. The two
  layout faults' patches apply as before; their line numbers were regenerated.
- **Ring rows on today's schematic.** The ring's rows sat at +-25% of 1012 MHz, a schematic with
  wire estimates that no longer exists. They now judge `signoff sim signoff/ring.toml ring_band0
  --corner C --schematic` on cells/ring.spice (no wiring), and band 3 as well
  (`benches/ring_band3.sp`), each at a window symmetric about that figure. "Doubled" is the
  merged extraction with each stage node's extracted wire capacitance (19.1 to 20.8 fF) added
  once more to VSS (a scratch run, not committed):

  | corner | band 0 schematic | extracted | doubled | band 3 schematic | extracted | doubled |
  |---|---|---|---|---|---|---|
  | tt | 1032.9 | 942.9 (-8.7%) | 818.0 (-20.8%) | 481.3 | 479.2 (-0.4%) | 444.4 (-7.7%) |
  | ss_cold | 839.5 | 746.9 (-11.0%) | 650.7 (-22.5%) | 369.6 | 364.0 (-1.5%) | 339.2 (-8.2%) |
  | ff_cold | 1162.1 | 1090.2 (-6.2%) | 940.8 (-19.0%) | 571.7 | 576.9 (+0.9%) | 531.8 (-7.0%) |

  Band 0 gets +-15% (the extraction 4 to 9 points inside, the doubled wiring 4 to 8 points
  outside); band 3, mostly MIM, +-4% (2.5 points to spare each way at least). `signoff run
  signoff/ring.toml` at 87e2684 ends SIGNOFF PASS: DRC, LVS, the six rows on Magic's extraction
  (the figures above) and both layout faults caught, in 18.5 CPU-minutes.

## Benches

- **Tune steps too short.** With 110 ns a control step, band 3 at 0.15 V did not fit 16
  periods after 60 ns of settling. Steps went to 150 ns, which held at tt but not at ss_cold,
  where band 3 at 0.15 V runs 149 MHz and only 14 periods fitted. Each step now has 60 ns of
  settling and 130 ns for 16 whole periods (down to 131 MHz), and the first point 130 ns from
  200 ns after EN; a test runs the staircase at 140 MHz.
- **Supply sweep too short.** The supply deck ran 310 ns, so the window from 200 ns after EN
  held only 10 periods of band 3 at ss_cold (230 MHz). It now runs 350 ns.
- **Loop bench without its cell.** `reg_loop` opens the loop at `ringreg_core`, and a deck only
  brings in the file of a cell it names, so it failed with an unknown subcircuit. It now holds an
  unpowered `ringreg` as `vtoi_loop` holds an unpowered `vtoi`.
- **Fit label.** `ring_tune` printed the slope of 1/f against 1/I a million times too small for
  its unit (ns·uA); the abscissa is now 1/I in 1/uA.
- **Tune cost.** Every band ran 1.1 us with band 3's windows at ss_cold, 14.5 CPU-minutes a corner.
  Each band's windows are now sized to its own floor frequency (`FLOOR_MHZ` in `measure/tune.py`,
  below which the bench fails rather than reading short), each point averages 8 periods, and the
  step is capped at 20 ps. A first cut let each control step settle 40 ns, and on the first circuit
  at tt the four upper points of band 0 read 0.4 to 0.5% low: the voltage on R_V settles within
  0.05% in 40 ns, but the rail recovers from the ring's load step for about 70 ns more. With 80 ns
  of settling, `signoff sim signoff/hagvco.toml tune --corner tt` on the first circuit gave every
  frequency within 0.2% of the 10 ps run of the whole `signoff run` at 9bd5630 (band 0 at 0.45 V
  711.4 against 712.8 MHz, the largest difference, from the 20 ps step) and every linearity within
  0.07 points, in 6.0 CPU-minutes instead of 14.5.
- **Other benches' cost.** supply (6 x 350 ns, 16 periods from 200 ns after EN), settle (2 x 620 ns)
  and the 2 us start-up took most of a corner's time. supply now averages 8 periods from 150 ns after
  EN over 270 ns runs, settle runs 480 ns with its final value at least 150 ns after the 200 ns
  point, and supply, settle, startup and loopstep cap the step at 20 ps. On the 1.0 V regulator with
  the first ring at tt (`signoff sim ... --corner tt`, each bench before and after the change on the
  same cells): dfs_b0 0.147 and 0.166%, dfs_b3 0.074 and 0.110%, settle_low 0.005 and 0.001%,
  settle_high 0.128 and 0.112%, startup 0.189 and 0.190%, regulator overshoot 0.036 and 0.020%
  (low) and 0.090 and 0.003% (high). Each moved by less than 0.05 points of a 1% row and 0.1
  points of the 20% overshoot row. The four benches took 17.4 CPU-minutes before and 11.8 after.
- **Ring benches on 0.8 V.** `ring_tune` held a 0.8 V rail, divided by 0.8 V for C_eff and the
  VBP ripple, and drove the ring from an ideal 40 to 120 uA staircase, which overstated band 0
  at the slow corners by about 10%. It now runs on 1.0 V, divides by the rail it reads, and
  makes each corner's ICTL from a copy of R_V (same rppd, so its corner and temperature)
  driven by the 0.15 to 0.45 V staircase, times the ICTL*R_V/VCTRL ratio that `vtoi_dc`
  prints at that corner, held as a .param table and picked by supply and temperature.
  `ring_switch` holds the stage nodes at mid-rail of 1.0 V.
- **First point read low.** On the 1.0 V rail the VCO takes longer to settle after EN at 0.15 V
  control: at ss_cold band 0 was still 1.5% low 150 ns after EN and band 3 3.1% low, so the first
  point of every band read up to 1% low with the tune windows above. The first point now starts
  200 ns after EN, where both were within 0.1%, as the settling row asks of the VCO.
- **Band 0 remembers how it started.** In band 0 the band switches are off and the MIMs' lower
  plates float; they keep the charge of the moment the ring starts. Starting the ring from a held
  node with EN already high, instead of from EN with every stage at mid-rail, gave band 0 0.6 to
  0.8% faster at ss_cold, band 1 0.3%, band 3 the same (`tune` at ss_cold, both starts). The
  benches start from EN, as the VCO is used; the plates' level is otherwise set only by the off
  switches' leakage over microseconds, which no bench reaches. Not mended: a defined level for the
  off plates (a pull-up to the rail when off) is a change to the band bank. Mended since (ring, "Band
  plates"): each plate is biased from its node while its band is off.
- **Extracted ring ten times slower.** With the ring's layout key in the main configuration, tune at
  ss_cold took 82 CPU-minutes instead of 7.6: Magic writes each of the ring's 1,040 PCell fingers
  (dummy slices included) as a device of its own. Written with ng instead, the same ring ran 19%
  faster than Magic's netlist (`ring_band0` at tt, 1139.6 against 955.6 MHz), because the kit's
  model gives a multi-finger device less edge capacitance than the same fingers apart, so that form
  would have flattered every frequency row. `layout/merge_fingers.py` now writes each group of
  equal fingers as one finger with m, which the kit's model evaluates exactly as the separate
  fingers and whose mismatch it scales by m; shorted dummies are dropped and every wiring
  capacitor is kept. `ring_band0` at tt reads 955.63 MHz on it against 955.61 on Magic's netlist,
  and tune at ss_cold band 0's top 831.2 against 831.4 MHz, in 6.8 CPU-minutes.
- **Phase-noise bench never ran.** Until a band reached 800 MHz the pnoise bench stopped at its
  search, so three faults of its deck went unseen until the first full run on the 1.0 V rail:
  vectors made before an `op` were gone after the next one (`&vctl_up: no such variable`), `.noise`
  refused an input source with no AC value, and after each noise run the spectrum sits in the plot
  before the current one. The controls now live in variables, the input reference is a source of
  its own that touches nothing, and each `wrdata` follows `setplot previous`. Its node-capacitance
  step also lifted every short off the ring, so the closed ring read 19.5 pF on one node; only the
  node under test is opened now.
- **A layout fault's build that cannot build.** The ring's MIM-slip fault rebuilt with `make
  layout`, which now also extracts the ring for the rows; the extraction refused the faulted
  layout and the faults check counted a failed build as no catch. The faults rebuild the GDS alone.
- **CI's CPU time read zero.** `.ci/run` took `times` in a command substitution, a subshell with no
  children of its own. It now writes `times` of its own shell to a file and reads that.

- **CI over its CPU budget.** The full run of 0468992 took 218.3 CPU-minutes against 180. Three
  changes, each compared before and after with `signoff sim` on the same cells (commit efb710d
  against the full run of 0468992):
  - The divider's first flip-flop, toggling, was a quarter of the transistors that every step of
    every run evaluates, and only its first clock inverter loads OUT. `benches/divider_clock.inc`
    now holds the cell's clock pin as OUT sees it: its two clock inverters and the gates of the
    eight pass devices that they drive. Band 0 at tt alone ran 99 s instead of 122 s. Tune at tt:
    every frequency within 0.02% (the largest move band 1 at 0.45 V, 833.15 against 833.28 MHz),
    every linearity within 0.02 points, b and the ring's t0, C_eff and V_eff within 0.1%; at
    ss_cold every frequency within 0.02% and linearity within 0.01 points (5.8 CPU-minutes).
    func at ff_cold 674.31 against 674.26 MHz, duty 48.97 against 48.97%; supply at ss_hot 0.219
    and 0.096% against 0.240 and 0.117%; settle at ss_cold 0.137 and 0.113% against 0.139 and
    0.088%. Settle and supply figures are single periods or differences of runs and move by up
    to 0.03 points from one numerical path to another; each stayed within 0.05 points of a 1% row.
  - A mismatch sample feeds only the mismatch rows, which read the ends of bands 0 and 3 and the
    linearity of bands 1 and 2; a sample now runs bands 0 and 3 at 0.15 and 0.45 V alone, 2.24
    us of simulated time instead of 2.97, and 4.6 CPU-minutes a sample at tt (`tune --corner tt
    --samples 2`, less the nominal run). A test checks that coverage and overlap read the same
    from the ends as from the full table.
  - power and pnoise each ran a three-point staircase of every band before interpolating. They
    now run the three slower bands at 0.45 V side by side, choose the band from those, run that
    band's two lower points, interpolate and confirm: power at tt 3.3 CPU-minutes instead of 5.2
    (on the new load), 1.8677 against 1.8675 mW at 800.4 MHz in band 1; pnoise -78.60 dBc/Hz as
    before, 3.3 CPU-minutes.
  The full run of efb710d then took 125.4 CPU-minutes (19 min 28 s on eight cores). In it
  supply_b0 at ss_cold read 0.267% against 0.162% at 0468992. Run again on the whole flip-flop
  (`signoff sim ... supply --corner ss_cold`), band 3 agreed within 0.02% at each supply, but band
  0 at 1.32 V differed by 0.07%: band 0's lower plates float (below, "Band 0 remembers how it
  started"), so any change to the start transient moves its frequency by that much.
  Tried and left: `method=trap` ran tune at ss_cold 19% faster but moved frequencies by up to 0.13%
  and linearity by 0.08 points against gear's 0.02%; `reltol=1e-3` ran 35 to 48% faster but read
  band 0's top 0.39% low; a cap on the step (20, 35, 50 ps or none) changed nothing, since the
  ring's own edges set the step (about 14 ps on average at tt).

- **CI over its CPU budget again.** With the plates biased, the injected phase-noise estimate and
  band 3 in the ring's own rows, `.ci/run` on a clean clone of 081776b ended SIGNOFF PASS in 35 min
  19 s and 215.5 CPU-minutes, against 180. Per whole-VCO run the ten plate devices cost 9% (func at
  tt: 59.0 against 54.1 s at 2764832); pnoise grew from 3.3 to 9.3 CPU-minutes, and
  `signoff/ring.toml` simulated Magic's extraction finger by finger, 18.5 CPU-minutes. Measured at
  tt, one bench at a time (`/usr/bin/time signoff sim ... --corner tt --samples 0`, CPU-seconds):
  func 59, tune 542, supply 253, settle 172, startup 185, startup_zero 6, loopstep 116, loops 7,
  search 529, power 254, pnoise 557, and 1106 for tune with two mismatch samples. Three changes:
  - `signoff/ring.toml` names the merged extraction, as the main configuration does: the same
    six figures to the printed digit, 1.8 CPU-minutes for the whole configuration. `make layout`
    then extracts through `layout/extract.toml`, since a configuration that names the merged
    netlist cannot make it.
  - Running start (`benches/running.inc`): a bench that reads a settled VCO starts it with EN high
    through the operating point and the stage nodes held there at alternate levels. From EN the
    VCO needs about 180 ns to come within 0.05% (band 3 at 0.15 V, tt; most of it the V-to-I
    converter leaving its off state); from the running start 34 to 54 ns at tt and 49 to 62 ns at
    ss_cold (bands 0 and 3 at the control's ends, period by period against the last 16). Tune,
    supply, loopstep, power and the search's band runs use it, with 80 ns of settling; func,
    settle, startup, the search's own run and the phase-noise injection runs (below) start from
    EN. At tt against
    the same tree from EN: every tune frequency within 0.02%, linearity within 0.007 points;
    supply 0.186 and 0.057% against 0.179 and 0.055%; loopstep 0.006 and 0.220% against 0.005 and
    0.204%; power and the search's figures the same to the printed digit. pnoise read -80.09
    dBc/Hz as before and Gamma_rms within 0.1%, but its linearity figure (dq against 2 dq) rose
    from 1.2% to 2.5% with the pulse train at 80 ns and to 4.1% at 160 ns (the full run of
    6b5b289), close to the 5% at which the bench fails. The injection runs therefore start from
    EN again, the train 200 ns after it: 1.96% at tt, 7.3 CPU-minutes for the whole bench.
  - Each tune point's window is sized to its own floor, the band's floor at 0.15 V raised 20% a
    75 mV step, so the upper points stop sooner: at tt every frequency within 0.01% and linearity
    within 0.005 points of the running-start run.
  At tt tune then took 445 CPU-seconds, supply 211, loopstep 105, power 144, search 448 and
  pnoise 438. `.ci/run` on a clean clone of 6b5b289 ended SIGNOFF PASS on all three
  configurations in 25 min 32 s and 162.2 CPU-minutes.
- **Running start too short at ss_hot.** Read period by period in the full run of 6955b11, the
  supply deck's runs at ss_hot came within 0.02% of their final frequency only 105 ns after the
  running start (band 0 at 1.08 V), not the 62 ns seen at tt and ss_cold, so the window from 80 ns
  read band 0 at 1.08 V 0.063% low and supply_b0 at ss_hot 0.279% where the settled runs give
  0.244% (rail move 0.99 against 0.68 mV). The supply deck now reads from 120 ns. In the same full
  run tune's first points read within 0.026% of the end of their dwell at every corner, but the
  window after the first control step (0.15 to 0.225 V) at ss_hot reads 0.05 to 0.10% under the
  frequency at the end of its dwell, with the window as far from the step as before the running
  start; a longer step settling costs about 15 CPU-minutes
  and waits for tune's rework. Mended since (below, "One run for every band"): at ss the first
  point settles 120 ns and each control step 140 ns.
- **One run for every band.** Tune ran one whole-VCO run a band, each from its own running start
  through five control points of 80 ns settling each: 2.23 us a corner, 1.57 us a mismatch sample,
  the largest part of the full run. With the plates biased, a band change does not step the ring's
  current and settles like a control step or faster, so tune now runs one deck a corner: at each
  control level the bands one after another by band changes, in snake order (0.15 V: bands 0 to
  3; 0.225 V: 3 to 0; ...), 4 control steps and 15 band changes. A mismatch sample runs the points
  its rows read (every band's ends, bands 1 and 2 at every point) the same way, 14 points.
  - Settling, measured first with the `tune_settling` bench (the same schedule with each point's
    window 200 ns after the running start, 250 ns after a control step and 150 ns after a band
    change; single periods against that later window): from the running start the VCO comes within
    0.05% in 44, 58, 98 and 45 ns at tt, ss_cold, ss_hot and ff_cold; after a control step in at
    most 81, 90, 112 and 65 ns; after a band change in at most 24, 33, 40 and 25 ns. These are
    means of two neighbouring periods: a few single periods read beyond 0.05% long after their
    step (233 ns at tt, 177 ns at ss_cold, 199 ns at ss_hot), where one edge placed late by the
    simulator moves two neighbouring periods by up to 0.07% in opposite directions, which their
    mean cancels. The bench prints both (`settle_*` and `settle2_*`); elsewhere they agree within
    3 ns. The settling is per process with at least about 20% of margin over its slowest corner (tt 80 ns from
    the start, 100 ns a control step, 40 ns a band change; ss 120, 140 and 50 ns; ff 80, 80 and
    40 ns), never under 8 periods at the point's floor. The window of 8 periods that tune reads
    after that settling lies within 0.015% of the later window at all four corners (the bench's
    `window_err_*`). The old 80 ns after a control step read band 3 at 0.225 V at ss_hot 0.15% low.
  - Floors per process: each band's floor at 0.15 V is 0.8 times the slowest corner of its process
    by the model's figures of the full run (model/corners/, within 1.7% of its transistor points),
    so tt and its samples and ff run shorter windows, and ss a little longer ones than the old
    floors (0.8 times ss_cold on the schematic ring).
  - The model's settling: from the same run the slowest control step and the slowest band change
    each give a first-order time constant, the time after the step at which its single-period
    error last exceeds 1% of the step, over ln 100; a step still beyond 1% when its window begins
    fails the bench. At tt tau_ctrl_ns = 13.1 and tau_band_ns = 2.4 (the settling bench's long
    dwells: 13.1 and 2.4), at ss_hot 18.7 and 4.0 (18.7 and 4.0). A band change is fast to 1% of
    its step and keeps a small tail of 0.05%, so its time constant says little about its 0.05%
    settling.
  Against the tree before (0cdb22a; `signoff sim signoff/hagvco.toml tune --samples 0`, d6ec707
  after): at tt every frequency within 0.028% and linearity within 0.020 points, every point within
  0.017% of the settling bench's later windows (before: 0.027%), the model's error 1.645 against
  1.644%, 1.53 instead of 2.23 us of the whole VCO, 360 instead of 512 and 523 CPU-seconds (two
  runs). At ss_hot every frequency rose, by up to 0.16%, and linearity by 0.07 to 0.08 points (4.25,
  4.08, 3.91 and 3.75% against 4.17, 4.01, 3.84 and 3.68%): the tree before read every point after
  the start or a control step 0.03 to 0.17% under the later windows (band 0 at 0.225 V the most),
  the one run reads each within 0.015%. The full run's ss_hot linearity rows therefore read 0.07 to
  0.08 points low. The model's error there is 1.494 against 1.424%, 2.09 instead of 2.23 us, 362
  against 382 CPU-seconds. With two mismatch samples (`--samples 2`) each sample's frequencies
  moved by at most 0.031% and its linearity and overlaps by at most 0.013 points;
  a sample simulates 1.16 instead of 1.57 us. Two samples with their nominal run took 709
  CPU-seconds, so about 174 a sample less the 360 of the nominal run; the tree before took 1203
  and 1284 (two runs), about 340 to 380 a sample, but it starts 27 ngspice processes at once on
  eight cores, which inflates its CPU time, so the simulated time is the fairer measure: over the
  four corners and eight samples tune simulates 16.4 instead of 21.5 us of the whole VCO. power,
  whose band staircases now run through the same schedule, read 1.8795 mW at 800.68 MHz in band 1
  at 0.4227 V, as before.

- **Crossings on a ring with no wiring.** `signoff/crossings/crossings.toml` had no `[[cell]]`
  keys. Since the ring dropped its wire estimates for its extraction, `make crossings` therefore
  simulated the schematic ring with no wiring at all, and the schematic level shifter (the cells
  file of a `ring_tune` run on that configuration held both schematics and no `cparasitic`; the run
  was stopped before its figures). The configuration now takes the same two keys as
  `signoff/hagvco.toml`: the ring's merged extraction and the level shifter's layout. `signoff sim
  signoff/crossings/crossings.toml ring_tune --corner ss_cold --samples 0` and the same bench on
  `signoff/hagvco.toml` (tree of 6479cfd) simulated the same cells file and printed the same 244
  figures to the last digit: band 0 421.8 to 838.1 MHz and band 3 190.3 to 409.8 MHz from 40 to
  121 uA, linearity 3.46, 3.25, 3.12 and 3.03%, 7.3 CPU-minutes each. The whole `make crossings`
  was not rerun.
- **OUT's load in use, and its cost.** `benches/out_load.inc` adds to every bench around the VCO
  the prescaler flop's clock pin (a second `divider_clock`, eight MOS) and the wire in three
  sections with their resistors. The flow maps the prescaler's first flop onto sg13g2_dfrbpq_1
  and its resizer makes it sg13g2_dfrbpq_2 (a run of `flow/run.sh` on 0cdb22a); both have the
  clock section of sg13g2_dfrbp_1, so one pin model serves. The far pin's edges lag OUT's by 1.2
  to 1.3 ps at every corner (the replay bench of lshift), so the resistors change no edge; a lumped wire (one capacitor, both
  pins on OUT) cost no less (tt 68.3 and 75.7 s, ff_cold 81.2 and 77.4 s). CPU-seconds (user and
  system) of the func deck run alone with ngspice, the old drawn cell on the old load against the
  drawn cell of 678e846 on the new load, each pair back to back: tt 66.2 / 69.4, 70.4 / 90.8,
  59.4 / 63.2 and 58.0 / 58.6; ff_cold 79.7 / 78.9 and 69.2 / 70.3. The machine's other work moves
  a run by up to 20% (the 90.8 s ran beside the pytest run); the pairs on a quiet machine put the
  load's cost at 1 to 6%. `signoff sim ... func` took 67.0 s before (0cdb22a) and 74.1 s after
  at tt, 59.0 / 59.7 s at ss_cold, 68.2 / 71.2 s at ss_hot and 71.7 / 89.6 s at ff_cold.
- **CI room: the other benches.** Beside tune's one run and the search's (above and under Closed-loop
  search), each bench was read for simulated time it spends on nothing, and each change checked
  at one corner against the same tree before it (`signoff sim signoff/hagvco.toml BENCH --corner C
  --samples 0`, CPU-seconds user and system):
  - supply: each run stopped at 180 ns whatever its band. It now stops once its window of 8
    periods and a spare from 120 ns fits at 0.7 times the slowest corner's frequency of the last
    full run (ss_cold: band 0 at 0.30 V 651.9 MHz, band 3 311.8 MHz): 140 ns for band 0, 165 ns
    for band 3. At tt every figure the same to the printed digit, 193.7 against 232.6 s.
  - startup: 2 us of a slow ring (band 3 at 0.15 V), where the 20 ps cap, not the edges, set many
    steps. At 50 ps the rail read 0.15702 against 0.15681% at tt (181 against 219 s) and 0.1357
    against 0.13461% at ss_cold (137 against 175 s); a 200 ps cap ran no faster than 50 ps.
  - settle: band 0's run at 0.45 V ran 500 ns like band 3's, though its final 16 periods (under
    20 ns) could begin 150 ns after the 200 ns point by 410 ns at ss_cold, the slowest. At
    ss_cold on the same tree err_hi read 0.0518 against 0.0541%, f_hi 824.12 against 824.10 MHz,
    152 against 178 s; the rule (final value at least 150 ns after the 200 ns point) is unchanged.
  - Tried and left as they were: loopstep with its VREF step at 120 instead of 160 ns read
    reg_overshoot_high at ss_hot 0.079 against 0.088%, because the rail was still rising (0.4 mV
    from the 80 to 100 ns periods to the 100 to 120 ns ones, of a 6.25 mV step) and the level
    before the step read low; loopstep with a 50 ps cap ran slower (127 against 113 s at tt) and
    moved both figures (0.120 and 0.161 against 0.0065 and 0.220%); settle with a 50 ps cap ran
    3% faster and moved f_lo by 0.014%; pnoise's injection runs at 20 ps ran no faster and failed
    the bench's own linearity check (8.3% against 5%).
  - The machine's speed moves CPU time as much as these changes: func at tt alone on the tree of
    0cdb22a took 62 CPU-seconds at one hour of the day and 78 two hours later. The number of
    accepted time steps does not move with it: in a whole `signoff run signoff/hagvco.toml` of
    a6e1461's tree (with the level shifter's GDS of the tree before it) the whole-VCO runs took 2.62
    million steps, of them tune 0.58 million at the corners and 0.63 million in the eight samples,
    startup 0.26, supply 0.25, settle 0.24, pnoise 0.21, loopstep 0.16, func 0.13; the search's
    logic runs about 0.55 million more, each step costing about 1.6 times a plain run's (the
    closed-loop deck at tt alone: 539 CPU-seconds, its band run about 40 of them, for 0.14 million
    steps, against func's 71 s for 33 thousand). The search is thus the largest single part, then
    the samples and the corners' tune.
  - The full run of 416051d (`.ci/run` on a clean clone, nothing else running) took 177.4
    CPU-minutes, hagvco's configuration 173.2, against the architecture's 125 and 115: in
    simulated time of the whole VCO the changes above and tune's one run cut about 14% from the
    run of 9912ec7 (161.3 CPU-minutes then), but the machine ran the same func deck 25% slower that
    afternoon than that morning. What is left is the closed-loop search (about 0.55 million logic
    steps over four corners, a third of the whole in equivalent steps), which only fewer windows
    or a smaller W would shorten, each a weaker row; the samples' and corners' tune, which now
    wait mostly on their four control steps (100 ns each at tt, 140 at ss; the VCO needs 81 and
    112 ns to 0.05%, the rail recovering from the ring's load step); and the 2 us start-up. The
    budget stays open in `signoff/pending`.
- **Level shifter bench on the old rail.** `lshift_pass` ran the level shifter on a 0.8 V rail, the
  first circuit's plan, and its measures at 2 GHz found no rising crossing of VDD/2 at OUT after
  20 ns (tt, tree of 0cdb22a). It now runs on the 1.0 V rail with OUT on its load in use: duty 52.5% at 2 GHz and
  50.6% at 800 MHz, VDD current 112.9 uA and VRING current 33.9 uA at 800 MHz at tt (the old cell
  on one whole flip-flop and no wire: 38.6 and 45.9%, 84.7 and 33.5 uA). Its input edges are
  ideal ramps, not the ring's, so its duty is not the func row's.

## Model

The tune command, at each corner (never in a mismatch sample), runs `benches/vtoi_char.sp` (vtoi
with its bias from the regulator, its output into a copy of the ring's VBN diode, VCTRL swept 0.15
to 0.45 V in 25 mV steps) and fits ICTL against VCTRL with a least-squares line into G and I0. From
that line's currents at 0.15 and 0.45 V it picks the ring's two characterisation currents, runs the
ring alone beside the four bands, writes `hagvco_model.txt` in its folder, runs the model in Icarus
(`model/hagvco_sweep.sv`, 16 periods from the model's edges a point) at the twenty control points,
and prints `model_err_pct` against the twenty transistor points of the same run.

- **Characterisation at the ends of the range.** The ring was characterised at 45 and 140 uA, about
  the ends of tt's control current range (44 to 130 uA). The period against 1/I bends, so a line
  through its ends puts the whole error in the middle. With the figures of `signoff sim
  signoff/hagvco.toml tune --corner tt` at 71b6c08 (45 and 140 uA) and vtoi's line from the DC run
  of e6d65db at tt (G = 288.4 uA/V, I0 = 0.49 uA), the model read band 0 -0.39, +2.51, +2.54, +1.52
  and +0.31% from 0.15 to 0.45 V (bands 1 to 3 up to 1.98%); with G = 1/3.4 kohm and I0 = 0 in
  place of the fitted line, +3.29% at 0.30 V, over the 3% row. Fix: each corner's two currents
  come from its own control current range, as the pair that makes the relative error of a line
  through a bend (constant in x = 1/I) equal and opposite at the ends and at the middle:
  xa·xb = x1·x2 and xa + xb = (√x1 + √x2)²/2, half the largest error of the two ends
  (`model.char_currents`, with a test of the equal ripple). At tt they are 51.2 and 111.3 uA, and
  band 0 reads -1.42, +1.22, +1.09, -0.04, -1.33%: ends and middle now err equally with opposite
  signs, as the rule expects if the bend is even in 1/I. The choice reads no transistor point of
  the staircase; the only inputs of the model are the vtoi DC run and the ring's two runs.
- **Model file path cut short.** The model read its `+hagvco_params` path into a 64-character
  register, and a test's longer temporary path reached `$fopen` cut, "cannot open". The path is a
  string now.
- **A figure with words after it was read.** `t0_b3_ns = 0.8 ns late` read as 0.8 ns. The reader now
  fails on any word after the value, on any other unreadable line, and on a missing figure; a line
  that starts with # is a comment (the first line of every model file names its run).
- **A corner's model file lasts one sim run.** `signoff sim` empties the bench's folder at each run,
  so after four `signoff sim ... tune` runs only the last corner's model file is left. The corner
  copies are made after each run (`make corners MODEL_CORNERS=tt`), and `make sweep` takes the same
  variable; with no variable it needs all four corners' files, as a `signoff run` leaves them, and
  fails naming the first one missing.
- **Runs read as uncommitted.** The model file's first line names the commit; it was read at the
  end of a run, after other files had changed, and then the first copy into `model/corners`
  itself made the later runs' trees differ. The note is now read as the run starts, and the copies
  in `model/corners` do not count.
- **Figures at b5cbf8a.** `signoff sim signoff/hagvco.toml tune --corner C --samples 0` at each
  corner, one at a time (the files in `model/corners/`):

  | corner | G (uA/V) | I0 (uA) | currents (uA) | model_err_pct | worst point | T0 band 0 / 3 (ns) |
  |---|---|---|---|---|---|---|
  | tt | 288.4 | 0.49 | 51.2, 111.3 | 1.42 | band 0, 0.15 V, low | 0.532 / 0.869 |
  | ss_cold | 264.8 | 0.09 | 46.6, 101.8 | 1.64 | band 0, 0.225 V, high | 0.610 / 1.035 |
  | ss_hot | 259.2 | 0.42 | 46.0, 100.0 | 1.42 | band 0, 0.225 V, high | 0.666 / 1.156 |
  | ff_cold | 322.4 | 0.61 | 57.3, 124.5 | 1.48 | band 0, 0.45 V, low | 0.428 / 0.652 |

  Every corner errs as at tt: the ends low, 0.225 and 0.30 V high, band 0 the most.
- **Cost.** The vtoi DC run is 0.2 s of ngspice and the model's Icarus run under 0.1 s; the ring's two
  points keep their windows, so tune's cost is unchanged within the spread of a shared machine.
  Measured with `/usr/bin/time signoff sim ... tune --corner C --samples 0`: tt 7.0 CPU-minutes at
  71b6c08 (before) and 7.2 to 7.8 in four runs after (e6d65db to b5cbf8a); ss_cold 5.65
  before and 5.95, 5.3 and 5.5 after. ff_cold, back to back on the same load: 9.37 at 71b6c08 and
  9.50 at 8292545; its bands run fastest, so the most steps a window, and it was over the 6
  CPU-minute budget before the model. ss_hot took 5.4 after.
- **A patched copy named the tree's commit.** The fault's tune run worked in a copy under `build/`,
  inside the worktree, where git answered for the worktree, and the copy's model file named its
  commit as clean. The note now says "commit unknown" unless the run's folder is the repository's
  own top.
- **The model fault.** `tests/faults/vtoi_rv_width.patch` draws R_V 1 um wide instead of 2 um (the
  width of the degeneration resistor beside it). On patched copies (cells as at b5cbf8a): `signoff
  sim signoff/hagvco.toml func --corner tt --samples 0` read 339.7 MHz, and function_tt (400 to 800
  MHz) missed; `vtoi_dc` at tt read ICTL 44.2 uA at 0.30 V (86.95 unpatched) and ICTL·R_copy/VCTRL
  0.502 (0.988 unpatched), so R_V is about twice the 2 um copy's; `tune --corner ff_cold` read g_ua_per_v 162.9
  against 322.4 unpatched (-49.5%), and the model, characterised at that copy's own 29.2 and 63.2
  uA, still tracked its transistors within 2.04% (band 0 at 0.45 V). Tune was not run on the
  patched copy at tt: band 0 at 0.15 V would run near 356 MHz, under that band's 358 MHz window
  floor, and the bench fails there by design.

- **The law's measured terms.** "C is the kit's MIM" overstated the MIM: most of each node is the
  devices and the wiring. At each corner (where the characterisation runs; never in a mismatch
  sample) the tune bench now prints:
  - `mim_share_b{b}_pct`, the MIM that B0 and B1 switch onto a stage node over the band's
    characterised C_eff. The band MIMs are found in the ring's netlist as simulated (each cap_cmim
    on a plate that a MOS gated by B0 or B1 switches), and their capacitance at the corner's cap
    setting comes from a small `.ac` run of the kit's cap_cmim at those sizes (`mim_bit0_ff`,
    `mim_bit1_ff`). With its edge term the kit gives 54.96 fF for Cu (6 x 6 um) and 109.7 fF for
    2Cu (8.5 x 8.5 um) at tt, not 54 and 108.
  - the PMOS starver's margin at mid-edge, on stage 3 at band 0's top point and band 3's bottom
    point: V(VRING) - V(P3) where N3 crosses half the rail rising (`starver_vsd_b{b}_mv`), the
    device's own saturation voltage there, PSP's `vdss` read as
    `@n.xdut.xring.<starver>.nsg13_lv_pmos[vdss]` (`starver_vdsat_b{b}_mv`), their difference
    (`starver_margin_b{b}_mv`), and the three figures of the band with the least margin
    (`starver_vsd_mv`, `starver_vdsat_mv`, `starver_margin_mv`, `starver_worst_band`).
  Magic keeps the labelled names n3 and p3 in the extraction, and writes the stage-3 starver as XF3
  with drain and source swapped; PSP gives the same figures with a device's terminals either way
  round (a scratch deck). The bench finds the starver as the one PMOS from p3 to the ring's rail port and
  fails before any run if n3, p3 or that device is missing or doubled; a vector that ngspice cannot
  find stops the run. Only band 0's and band 3's runs save the four extra vectors: a deck of band 0
  at 0.45 V alone, assembled from the bench's own lines at tt, ran 43.5 s with them and 43.7 s
  without, with the same OUT waveform to the last digit.

  `signoff sim signoff/hagvco.toml tune --corner tt --samples 0` at a16b30b (8.4 CPU-minutes,
  2 min 8 s, beside other runs on the machine); every frequency, linearity, b and model figure
  read as in the full run of 53aef0a to the printed digit:

  | band | C_eff (fF) | switched MIM (fF) | MIM share (%) |
  |---|---|---|---|
  | 0 | 191.0 | 0 | 0 |
  | 1 | 243.2 | 54.96 | 22.6 |
  | 2 | 294.6 | 109.7 | 37.2 |
  | 3 | 342.9 | 164.7 | 48.0 |

  | point | V_SD at mid-rise (mV) | vdss (mV) | margin (mV) |
  |---|---|---|---|
  | band 0, 0.45 V | 68.5 | 162.3 | -93.8 |
  | band 3, 0.15 V | 116.3 | 135.1 | -18.9 |

  The stage-3 starver is in triode at mid-rise at both ends, by 94 mV at band 0's top, where it
  does not set the charging current. Its drain keeps falling after mid-rise: in the same runs it
  reached 85 mV (band 0) and 147 mV (band 3) below the rail 0.04 to 0.05 of a period later, and
  vdss moved by under 4 mV over the period. The review read about 95 mV at tt; at its stated
  instant this bench reads 68.5 mV at band 0's top and 116.3 mV at band 3's bottom, in triode
  either way.

- **The model changed band and control at once.** A search that ignored settle_cycles, or waited
  a cycle short, passed the logic bench with no failure. The model now settles: the frequency
  follows the law's value f_s through first-order settling, `tau_ctrl_ns` after a control change
  and `tau_band_ns` after a band change, f = f_s - D_ctrl exp(-(t - t_ctrl)/tau_ctrl) - D_band
  exp(-(t - t_band)/tau_band). A change adds the step of f_s that it makes to what is left of its
  lag (control first at the old band, then the band at the new control), so the frequency never
  jumps. Both figures are read from the model file like the others, and a file without them stops
  the model. Each half period is timed from the frequency at its middle (f + f' h/2), which puts
  the 1/e point of a step within 0.3 ns of t + tau in `tests/test_model.py`; the settled law reads
  as before to every digit (the sweep of tt's figures, 20 points). `model/hagvco_sweep.sv` waits 20
  of the longer time constant after each change before it measures a point.
  Until the tune bench writes the two figures, the model runs only on figure files that carry
  them: `tests/cases/model_figures_tt.txt` (tt's figures with 15 and 8 ns typed in, a test input)
  and files of the same kind under `build/`. `model/corners/` holds no time constant, so
  `make logic`, the `logic_sim` bench and tune's model row stop with "lacks figures: tau_ctrl_ns
  tau_band_ns" until those files come from tune runs that write them.
- **The settling model cost seven times the bench.** The first settling model evaluated f(t) in
  automatic functions twice a half period: the Icarus bench at tt, W = 32, took 6.9 s for 680 us
  of simulation where the same model with a plain oscillator loop took 1.0 s. Static functions
  (Icarus builds a frame for each call of an automatic one) took 3.6 s. The output loop now
  computes its two lags inline, one pair of exponentials a half period, the middle of the half
  period from the derivative, with a short path once both lags are gone, and drops a lag 20 time
  constants old (exp(-20) = 2e-9 of its step): 1.9 s.

## Closed-loop search

The `search` bench (`measure/search.py`, `benches/search.sp`, `benches/search_top.sv`) runs the
band search of `rtl/` inside ngspice through d_cosim with Icarus against the whole VCO (extracted
ring and level shifter), and the four bands at 0.30 V beside it. What it met:

- **A stand-in first.** Until `rtl/` was committed on its branch, the ngspice side (bridges,
  sources, the compiled design in the run's folder) ran against a stand-in module of the same
  kind, never committed. The real design then took its place through a wrapper
  (`benches/search_top.sv`) that ties W, the settling and the target and gives d_cosim single-bit
  ports only; with vector ports, ivlng maps the bits most significant first.
- **trtol cut to 1.** With logic in the circuit ngspice reduces trtol from 7 to 1 for XSPICE
  devices. On band 2 at tt, 0.4 us of the search deck took 89 s instead of 50 s, and read 527.15
  MHz against 526.79 with trtol at 7, where the tune bench reads 526.8. The deck sets
  `.options xtrtol=7`.
- **Reset never reached the prescaler.** With reset held low from time zero, the first search
  timed out on every window and ended with B1 unknown (the bridge put it at mid-rail). The logic
  sees an input only when it changes, and the prescaler's flops run on asynchronous reset with
  their clock as the only other event: the first flop, clocked by OUT, was cleared at OUT's first
  edge, the three behind it never saw an edge and stayed unknown, so the counter never counted.
  Reset now starts high and falls at 2.5 ns. The same happened in Icarus alone with reset low
  from zero; with the fall, a deck of the logic alone (OUT from a pulse source) and the closed loop
  both finish.
- **Timestep too small at ss_cold.** With the reference, reset and start as 50 ps pulse and PWL
  sources in the deck, each into its own A-to-D bridge, ss_cold stopped at 75 ns, exactly a
  reference edge's breakpoint ("trouble with node vddd#branch", the divider load's supply, so an
  OUT edge fell on it). Keeping trtol at 1, or bridge and d_cosim delays of 10 ps instead of 1 ps,
  failed the same way; the clock shifted by 5 ns ran on. Since any of the 140 reference edges could
  meet an OUT edge at some corner, the three now come from an XSPICE digital source (`d_source`,
  its table written by the command), which puts no analog edge into the solution; only OUT
  crosses into the logic through a bridge.
- **Time reversals.** At ss_cold the shim then reported "time reversal (225 ns -> 224.984 ns)" ten
  times in a run, at windows' edges and band changes: ngspice rejected a step after the logic had
  run to its end and retried from 6 to 16 ps earlier; the logic cannot go back. Making the
  reference inside the logic instead gave the same reports. Each is shorter than one step (20 ps),
  so it moves no count; the bench accepts a reversal of up to 20 ps, voids the run on a longer one,
  and still checks the last window's count against OUT's edges.
- **Stop bound.** The search ends after two windows, or three when band 1 counts at or below the
  target, so the deck carries no fixed stop time: it stops a reference cycle after done
  (`stop when`), with a bound of three windows and their closes (3.5 us), and fails when done never
  rose.
- **Windows sized from the architecture.** The first window opens 215 ns after EN (200 ns, the
  settle row, rounded up to the 40 MHz grid), and each band change settles two reference cycles
  (50 ns, at least 40 ns and 8 periods). At tt the change from band 2 to band 1 reached 660.3 MHz
  one period after the switch and crept up to 661.5 MHz over 80 ns, 0.2% against a count step of
  3%; the window from 50 ns read 661.7 MHz against 661.4 MHz from the band's own run.
- **What the bench checks besides the row.** The code on the band pins (analog, at the end of the
  run) must equal the code that the logic printed; the logic's count must lie within 1.5 of the
  count that OUT's edges make over its last window (catches a prescaler that is not 16, or a bridge
  that drops edges); hold must stay high until done.
- **Results** (`signoff sim signoff/hagvco.toml search --corner C --samples 0`, commit 93a3b69).
  Final code 1, 0, 1, 3 at tt, ss_cold, ss_hot and ff_cold, each the band nearest 600 MHz at 0.30
  V; the nearest band won by 12 MHz at tt (661.4 against 526.8 MHz, 61 and 73 MHz away), less than
  a count (20 MHz at W = 32), so a corner whose target sits near the middle of two bands can end a
  band off through the count's rounding alone. Band 0 entered from band 1 read 653.4 MHz at
  ss_cold against 651.9 MHz from EN (0.2%; "Band 0 remembers how it started", above).
  CPU-minutes 7.1, 6.9, 7.3 and 8.7 (user and system time of the command).

- **The target rested on a fraction of a count.** With 600 MHz's count 30 at W = 32, tt's bands
  counted 32.88 and 26.06 at 0.30 V (the run of 0cdb22a): their midpoint, 29.47, lay 0.53 counts
  from the target, while each count rounds by up to one. The search compares the sum of two counts
  with twice the target, so the choice turned on the window's phase against OUT's edges: around the
  model at W = 32 (tt's figures), 20 searches from random start phases ended 15 times on band 1 and
  5 times on band 2. The row passed on one phase. Fix: the bench measures the four bands first and
  takes as target the whole count nearest 600 MHz's that lies at least 1.5 counts from every
  midpoint of two neighbouring bands (`search.choose_target`; of two as near, the one with more
  room, then the lower): two counts, each within one of exact, then cannot turn the comparison
  (2 x 1.5 = 3 > 2). The logic is compiled with that target, and the row judges the final code
  against the band whose count is nearest it. W stays 32. The bench prints `target_count`,
  `target_mhz` and `target_margin`.
- **From the running start.** The search deck now includes `benches/running.inc` (EN high through
  the operating point, stage nodes held): the first window opens 125 ns after t = 0, where the
  running start holds band 0 within 0.02% from 105 ns at ss_hot, instead of 225 ns (215 ns after
  EN). Reset is released 2.5 reference cycles before the edge that sees start (the reference
  domain leaves reset on its second edge; the prescaled domain on its own second edge, long before
  the window reaches it). The four band runs now go first, two at a time, since the logic needs
  their target; the search runs alone after them. `band_frequencies` is the one place that knows
  how the bands are run, so a run that holds several (band, control) points can take the four
  runs' place there alone.
- **Results** (`signoff sim signoff/hagvco.toml search --corner C --samples 0`, tree of d96c04b for
  the new bench against 0cdb22a; CPU is user and system time of the command, with other runs on
  the machine):

  | corner | tree | bands' counts at 0.30 V | target (margin) | code / nearest | last count (OUT's edges) | done | CPU-s |
  |---|---|---|---|---|---|---|---|
  | tt | 0cdb22a | 43.68, 32.88, 26.06, 21.94 | 30 (0.53) | 1 / 1 | 33 (32.88) | 2.075 us | 512.7 |
  | tt | d96c04b | the same | 31 (1.53) | 1 / 1 | 33 (32.88) | 2.000 us | 502.7 |
  | ss_hot | 0cdb22a | 35.79, 26.34, 20.64, 17.22 | 30 (1.06) | 1 / 1 | 35 (35.81) | 3.050 us | 547.6 |
  | ss_hot | d96c04b | the same | 29 (2.06) | 1 / 1 | 36 (35.81) | 2.950 us | 562.5 |

  The bands are the same runs as before to the printed digit, and the last window's frequency from
  OUT's edges read the same from either start (657.59 MHz at tt, band 1; 716.21 MHz at ss_hot,
  band 0, whose window made 35.81 counts of edges and counted 35 before and 36 now, the window's
  phase). At ss_hot 600 MHz's count 30 already kept 1.06 counts, but under 1.5: the target moves
  to 29, where band 1 (26.34) stays the nearest. The running start saves 100 ns of the search's
  2.0 to 3.0 us of simulation; the CPU time moved by -2% at tt and +3% at ss_hot, within the
  spread of a machine shared with other runs, so no saving of CPU is claimed.

## band search

Figures from `signoff sim signoff/hagvco.toml logic_sim --corner tt --samples 0` and the same
for `logic_flow`, at commits 92db812 to 34d1d5c, on hand-written model figures that stood in
until the tune bench wrote each corner's (now `model/corners`, from which the bench runs).

- **Plain two-step search not nearest.** A search that keeps B1 when band 2 counts above the
  target, then B0 the same way, ends on the slowest band still above the target. Run in the
  bench as a patched copy, it missed the nearest band for 18 of 69 targets at tt and 20 to 22 at
  the other corners. The search now keeps band 2's count and the second window's count and
  picks the nearer neighbour of the crossing; only when bands 2 and 1 both count at or below the
  target does it spend a third window on band 0. 168 windows for 69 targets at tt.
- **Every count zero in the first bench.** The bench held reset low from time 0. Icarus sees no
  edge there, so the prescaler's asynchronous reset never fired, stages 1 to 3 stayed unknown and
  the prescaled domain never ran; every search ended on band 0 after three windows. The bench
  now starts reset unknown and pulls it low after 1 ps. The reset test does the same and also
  checks outputs with the VCO stopped, where the search must end on zero counts.
- **Toggle loops untimed.** The first constraints put a plain clock on each prescaler stage's
  output. The output then is a clock source and launches no data, so the report had no path
  from OUT's clock at all (`No paths found`) while every slack read positive. The report now
  makes each stage a generated clock, so each toggle loop is a clock used as data against the
  stage before.
- **Tree builder crash.** With those generated clocks in the flow's own constraints, CTS stopped
  with signal 11 in the path reporter (4_1_cts). The flow now builds the prescaled tree from a
  plain clock on the last stage, stages 0 to 2 are no clocks during the flow (so no tree sits in
  their loops), and only the slack report on the routed design reads the generated clocks
  (`STAGE_CLOCKS = 1`).
- **Slack read zero.** `sta::worst_slack_cmd` returns seconds; printed in ns it read 0.000 for
  every slack. The report converts with `sta::time_sta_ui`.
- **First flop at the slow corner.** At 1.08 V and 125 C the first flop's loop (clock to Q, one
  inverter, setup) needs 0.513 ns with the 5% derate, so it would miss 2 GHz by 13 ps. The VCO
  reaches at most 892 MHz at the slow corners (coverage_high at ss_hot, full run of efb710d), so
  the report times OUT at 1 GHz there and at 2 GHz at the fast corner, where the loop has
  0.289 ns of slack.

- **A window checked before its own edge's changes.** The first settling check read the model at
  the window's rising edge, in the same time step as the logic's changes of that edge. A search
  that switches the first window's band as that window opens, and one that opens each later window
  on the edge that switches its band, passed that check (0 and 7 failures): the band changed after
  the check had read the old one. The bench now reads the model 1 ps after the window's opening
  edge and again after its closing edge, where the band must still be the one the window opened
  on: 1089 and 2083 failures.
- **A generous settle_cycles hides a short one.** The bench ran the search with settle_cycles = 8
  (225 ns), so a search that waits a cycle short still opened every window settled. The bench now
  takes the least settle_cycles that covers its largest steps by the model's own time constants:
  at the start the control from 0.42 to 0.30 V in the last search's band together with that band
  to band 2, and band 2 to 1 or 3 and 1 to 0 at 0.30 V, each to 0.05%. Between searches the control
  rests at 0.42 V until the model is within 1e-6 of settled, so every start makes that full step.
  With 15 and 8 ns at tt the longest, the start from band 0, needs 95.9 ns, so settle_cycles is 3
  (100 ns), and the worst window opened 0.038% from settled.
- **$isunknown of a concatenation.** In Icarus 13, `$isunknown({b1, b0})` read 1 with both bits
  known, and every search failed as "code unknown". The bench tests `^{b1, b0} === 1'bx`.
- **Start phase.** Each target at least 1.5 counts from every midpoint is searched again from
  random start times: before each start the reference's low phase is stretched by 0 to 100 ns
  ($dist_uniform, seed 1), more than two prescaled periods of band 3, so both the VCO's and the
  prescaler's phase against the window fall anywhere. The targets are the nearest whole counts
  either side of each midpoint that keep the margin, and each band's own count: 20 searches each
  at W = 32 and 4 at W = 256 (where the margin is the same 1.5 counts and the plan's 69 targets
  already cost most of the run). A search off the nearest band is a failure. The target of 600 MHz
  is searched the same way when it lies inside the margin, its other bands counted as ties.
- **A one-flop synchroniser in a zero-delay simulation.** Each synchroniser's output feeds only
  flops of its own clock, so one flop answers a cycle sooner and nothing else changes; the bench
  (and any random value injected into a first flop after a close sampling edge, which a one-flop
  synchroniser passes on just as a two-flop one does a cycle later) cannot see it: 0 failures in
  all eight runs. What it loses is the second flop's whole cycle for the first to resolve, which
  is a matter of time, not of logic. `logic_sim.sh` therefore synthesises `band_sync`, which every
  crossing instantiates, alone in Yosys and counts a failure unless it is two flops and no other
  cell (with one output, two flops that both survive optimisation can only be a chain from d to q).
- **Figures** (`benches/logic_sim.sh DIR` at 4decb8e, DIR holding each corner's file of
  `model/corners/` with tau_ctrl_ns = 15 and tau_band_ns = 8 added, estimates that no tune run has
  made; 21.3 CPU-s, against 10 s before for five runs of the plan alone): failures = 0,
  reset_unknowns = 0.

  | run | searches | ties | start-phase searches off the nearest band | worst window from settled |
  |---|---|---|---|---|
  | tt, W = 256 / 32 | 109 / 249 | 2 / 5 | 0 of 40 / 0 of 180 | 0.038% |
  | ss_cold | 109 / 209 | 0 / 1 | 0 of 40 / 0 of 140 | 0.046% |
  | ss_hot | 109 / 249 | 1 / 4 | 0 of 40 / 0 of 180 | 0.038% |
  | ff_cold | 109 / 269 | 1 / 2 | 0 of 40 / 0 of 200 | 0.037% |

  At W = 32 600 MHz's count 30 lies inside the margin at tt (0.35 counts on the model's bands),
  ss_hot (1.30) and ff_cold (1.04); from random phases it ended 15 of 20 times on band 1 and 5 on
  band 2 at tt, always on the nearest band at ss_hot and ff_cold. At ss_cold it keeps 1.67 counts
  and is one of the start-phase targets.
- **Deliberate bugs** (`make mutants LOGIC_FIGURES=DIR` at 4decb8e, `benches/logic_mutants.sh`:
  each `tests/faults/search_*.patch` on a copy under `build/mutants`, the same figures; failures
  over the eight runs, tt, ss_cold, ss_hot, ff_cold, each at W = 256 then 32; 158 CPU-s for all):

  | bug | failures | by run |
  |---|---|---|
  | `search_no_settle`: settle_cycles ignored | 3495 | 265 609 266 531 265 644 266 649 |
  | `search_settle_first_only`: later windows open on the band's edge | 2083 | 155 369 156 322 155 390 156 380 |
  | `search_settle_short`: settle_cycles read one short | 1412 | 109 249 109 209 109 249 109 269 |
  | `search_band_at_window`: the first band switched as its window opens | 1089 | 83 191 82 175 84 195 83 196 |
  | `search_early_read` (configuration fault) | 715 | 33 185 72 90 65 196 28 46 |
  | `search_plain_sar` (configuration fault) | 620 | 45 109 44 95 44 112 43 128 |
  | `search_one_flop_sync`: one flop in every synchroniser | 1 | the synchroniser check; 0 in every simulation |

  `search_settle_short` fails every search, at its first window, where the control's step is the
  longest. It and `search_settle_first_only` are configuration faults now (`fails =
  "spec:logic_bench"`), one for the start's settling and one for a band change's.

## Phase noise

The estimate of L(1 MHz) at 800 MHz, tt (`measure/pnoise.py`), is the ring's own noise through a
measured impulse sensitivity plus the control path's noise as FM, added as powers.

- **The waveform ISF passed for the wrong reason.** The first release took Gamma = f'/(f'^2 + f''^2)
  of the settled waveform normalised by half its swing, against q_max from the whole swing, with a
  floor under f'. At the edges that is half the physical step per charge, 2 pi/(T C dV/dt); in the
  flat parts the floor set it (Gamma_rms 4.92 without it, 0.77 with it). The errors offset at tt.
  Its stage noise was also the node's whole .noise with the bias nodes free, so the regulator's and
  the bias chain's noise, which the FM term already counts, came in twice: 6.8e-11 A/sqrt(Hz) at the
  node against 2.5e-11 from the ring's own devices at the same point. -78.6 dBc/Hz (ring -84.0, FM
  -80.1) stood on both. The waveform ISF, its floor and their tests are gone.
- **Charge injection.** After the power search finds the 800 MHz control, five runs side by side
  (`benches/pnoise_inject.sp`) start from EN and, from 200 ns after it, take 36 triangle pulses
  (20 ps at the base, dq = 1% of C_node times the swing) into stage 1's node, one at each 1/36 of
  the period, 2 periods plus 1/18 apart: the even phases first, then the odd ones. The runs carry
  0, +dq, -dq, and +2 dq and -2 dq over the first half of the train. The zero run has the same PWL
  corners, so the same breakpoints and time steps. The phase is read on the node's own crossings in
  the period before the next pulse, against the zero run; each step is half the difference of the
  +dq and -dq runs, so dphi/dq(x) needs no normalisation. The pulse's phase comes from the zero
  run's rising crossings. Crossings are taken on a cubic through the simulator's points: with
  straight lines between points 10 ps apart, the dq and 2 dq pairs read up to 6% of the peak apart
  on OUT's fast edges and 4% on the node's, where the steps themselves are about 2 ps.
- **A slow tail, and why 2 periods suffice.** The fast part of the response settles within a
  period; a slow tail of about 8% of each step follows over 10 periods and more (12-period spacing,
  scratch runs of the injection deck). It is there in band 3 too, where no band plate floats, so it
  is not the floating plates' (review P1). In this train order each tail lands on the next pulse,
  1/18 of a period on, where dphi/dq is nearly the same, and the readings add up to the whole
  response; what the last pulses leave is read 12 periods after the last one and counted at the
  start of the period (`isf_tail_pct`). A reading 3 periods later, with nothing injected, is the
  floor (`isf_floor_pct`). Against the same 36 phases 12.5 periods apart, Gamma_rms agreed within
  0.5% (0.487 both) and Gamma_dc read -0.076 against -0.080. A first order that put each phase's
  opposite (x + pi) next kept the runs nearer the reference but put each tail on the other edge,
  and read Gamma_rms about 3% low; it was dropped. These comparisons ran the bench's own decks on
  the cells of ccf4e59, band 1 at 0.41801 V, outside the bench.
- **Noise along the waveform.** At each pulse's point of the period, `benches/pnoise_phase.sp` holds
  stage 1's input (RO) and output (N1) at the zero run's values and runs .noise at 1 MHz with a
  summary point, so ngspice gives each device's generators; flicker ones are taken apart from the
  rest. The noise current in N1's hold is the noise into the node at that point: the noise
  modulation alpha_i(x)^2 S_i of each source, quasi-static. Stages 2 to 4, VBN, VBP and VRING are
  shorted for AC with 1 F (1 uF left 16% of the node's noise power to the regulator at one point:
  the regulated rail is already a low impedance). The same run at the DC mid-transition point
  gives the figure with that noise over the whole period (`l1m_isf_mid_dbchz`).
- **Ring term.** L = N/(8 pi^2 df^2) x sum over sources of [mean (dphi/dq)^2 S_w,i(x) +
  (mean dphi/dq sqrt(S_f,i(x)))^2], N = 5, each stage taken as stage 1; white noise through the mean
  square, flicker through the mean weighted by its own modulation (Gamma_dc where alpha is flat).
  Gamma is printed as dphi/dq times q_max = C_node (198 fF, .ac at mid-transition) x swing (0.966 V).
- **Results** (`signoff sim signoff/hagvco.toml pnoise --corner tt --samples 0` at commits ccf4e59
  and e35e4de, the same figures; band 1, 0.41801 V):

  | figure | value |
  |---|---|
  | L(1 MHz), estimate | -80.0 dBc/Hz |
  | FM term of the control path (unchanged) | -80.1 dBc/Hz |
  | ring term | -100.9 dBc/Hz (white -103.3, flicker -104.5) |
  | ring term with mid-transition noise all period | -105.1 dBc/Hz |
  | frequency of the zero run | 800.46 MHz |
  | Gamma_rms, Gamma_dc | 0.488, -0.076 |
  | q_max, dq | 191.3 fC, 1.91 fC |
  | linearity, dq against 2 dq, largest difference | 1.8% of the peak (bench fails above 5) |
  | floor, 3 periods with nothing injected | 1.3% of the peak (fails above 5) |
  | tail read 12 periods after the last pulse | 12.4% of the peak |
  | peak against 2 pi/(T C dV/dt), rising, falling edge | 0.95, 1.19 |
  | CPU (`/usr/bin/time`, search included; machine shared) | 8.7 and 9.2 CPU-minutes, 4 min wall |

  The largest sources of the ring term: the stage's NMOS starver 48% (31 white, 17 flicker), its
  inverter PMOS 30% (7, 23), its PMOS starver 17% (15, 2), its inverter NMOS 5% (3, 2); nothing
  else reaches 0.1%. dphi/dq is near zero where N1 is flat, positive on its rising edge and negative
  on its falling edge, and peaks where the slope is steepest; the falling edge's peak stands 19%
  above a charge on the small-signal node capacitance at that slope. A run outside the bench with
  pulse times 0.1 fs apart read Gamma_rms 0.4878 against 0.4877 and linearity 1.6 against 1.8%.
- **What it leaves out.** The noise is quasi-static: each device's noise at a DC point with N1 and RO
  held, where the starvers' drains sit at DC, while in the running edge they dip and lend charge; the
  white level at 1 MHz stands for the noise at the harmonics that fold down, where the starver
  drains' capacitance shunts part of the starvers' noise. No cyclostationary treatment beyond
  alpha, and no correlation between stages. Stage 1 stands for all five; RO also drives the level
  shifter. The mid-transition figure is no upper bound here: at the DC trip point the starvers
  carry less of the stage's noise than on the running edges, so it reads 4 dB under the estimate.
  The FM term is the first release's: the bias densities at the DC mid-transition point, VBN and
  VBP added coherently, and VRING's relative noise counted one for one although the ring's delay
  follows its rail about 3.5 times over (ringreg notes), so the rail's part may read low; its
  correlation with the ring term is not counted. The level shifter's and the divider's noise are
  not counted. The stretch row (-90) stays missed, by the FM term.
