.subckt ring VRING VSS ICTL B0 B1 RO

* BIAS
* VBN about 0.47 V at 120 uA, ss_cold, inside vtoi's output range
XMBN ICTL ICTL VSS VSS sg13_lv_nmos w=20u l=0.3u ng=4 ad=4.25p as=4.25p pd=26.7u ps=26.7u
* half leg: the VBP diode runs at ICTL/2 to save supply current
XMLEG VBP ICTL VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2 ad=2.55p as=2.55p pd=16.02u ps=16.02u
XMBP VBP VBP VRING VRING sg13_lv_pmos w=30u l=0.3u ng=6 ad=5.95p as=5.95p pd=37.38u ps=37.38u
XCBN ICTL VSS cap_cmim w=24u l=24u
XCBP VRING VBP cap_cmim w=24u l=24u

* STAGE 1
* PMOS starvers 16:1 to MBP, which carries ICTL/2; NMOS starvers 8:1 to MBN.
* I_S = 8*ICTL holds only as a mean over the period. At mid-rise the PMOS starver keeps 69 to
* 116 mV (tt, band 0's top to band 3's bottom), under its saturation voltage of 135 to 162 mV:
* its large drain P shares charge with the stage node at each edge and the starver refills P
* between edges. At L = 0.3 um
* the NMOS starver's current rises 14% from 0.25 to 0.4 V of drain (tt, ICTL 100 uA), so drain
* voltage moves the ratios; the tune bench's linearity shows the net effect.
XMPS1 P1 VBP VRING VRING sg13_lv_pmos w=480u l=0.3u ng=96 ad=82.45p as=82.45p pd=517.98u ps=517.98u
* inverter PMOS at minimum length: the rising edge limits band 0's top at ss
XMPI1 N1 RO P1 VRING sg13_lv_pmos w=24u l=0.13u ng=5 ad=4.896p as=4.896p pd=30.84u ps=30.84u
* wide NMOS at 0.18 um: its on-resistance sets most of the fixed part of the period
XMNI1 N1 RO S1 VSS sg13_lv_nmos w=20u l=0.18u ng=4 ad=4.25p as=4.25p pd=26.7u ps=26.7u
XMNS1 S1 ICTL VSS VSS sg13_lv_nmos w=160u l=0.3u ng=32 ad=28.05p as=28.05p pd=176.22u ps=176.22u
* band bank: Cu 54 fF, 2Cu 108 fF; no fixed MIM, the devices are C0
XCU1 N1 U1 cap_cmim w=6u l=6u
* switches at minimum length: R_on*Cu 2.8 ps at ss_cold, off drains counted in C0
XMSU1 U1 B0 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.4p as=3.4p pd=21.7u ps=21.7u
XC2U1 N1 T1 cap_cmim w=8.5u l=8.5u
XMS2U1 T1 B1 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.12p as=6.12p pd=39.06u ps=39.06u
* plate bias, on while its band is off (bit low): a short minimum-width PMOS from the node to its
* own plate. It conducts while the node is high, so the plate's top settles at the node's top
* (VRING) and the plate swings about 0.15 to 1.02 V (band 0, ss_cold): the switch's drain stays
* reversed, and this device's junctions go no higher than the node's own. 54 kohm at tt (51
* ss_cold, 72 ss_hot; ring_switch): R*(Cu + plate) near 4 ns while the node is high. A long
* device loads the node with its gate: 0.3u/2u cost band 0 9% (tt).
* Off while the band is on: the gate at VDD is 80 mV or more above the node (1.08 V supply).
XMPU1 N1 B0 U1 VRING sg13_lv_pmos w=0.15u l=0.6u ng=1 ad=0.1p as=0.1p pd=1.34u ps=1.34u
* half the length for 2Cu: the same time constant
XMP2U1 N1 B1 T1 VRING sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.1p as=0.1p pd=1.34u ps=1.34u
* copy of the lshift input inverter, so every stage sees the load of RO
XMDP1 D1 N1 VRING VRING sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDN1 D1 N1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* STAGE 2
XMPS2 P2 VBP VRING VRING sg13_lv_pmos w=480u l=0.3u ng=96 ad=82.45p as=82.45p pd=517.98u ps=517.98u
XMPI2 N2 N1 P2 VRING sg13_lv_pmos w=24u l=0.13u ng=5 ad=4.896p as=4.896p pd=30.84u ps=30.84u
XMNI2 N2 N1 S2 VSS sg13_lv_nmos w=20u l=0.18u ng=4 ad=4.25p as=4.25p pd=26.7u ps=26.7u
XMNS2 S2 ICTL VSS VSS sg13_lv_nmos w=160u l=0.3u ng=32 ad=28.05p as=28.05p pd=176.22u ps=176.22u
XCU2 N2 U2 cap_cmim w=6u l=6u
XMSU2 U2 B0 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.4p as=3.4p pd=21.7u ps=21.7u
XC2U2 N2 T2 cap_cmim w=8.5u l=8.5u
XMS2U2 T2 B1 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.12p as=6.12p pd=39.06u ps=39.06u
XMPU2 N2 B0 U2 VRING sg13_lv_pmos w=0.15u l=0.6u ng=1 ad=0.1p as=0.1p pd=1.34u ps=1.34u
XMP2U2 N2 B1 T2 VRING sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.1p as=0.1p pd=1.34u ps=1.34u
XMDP2 D2 N2 VRING VRING sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDN2 D2 N2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* STAGE 3
XMPS3 P3 VBP VRING VRING sg13_lv_pmos w=480u l=0.3u ng=96 ad=82.45p as=82.45p pd=517.98u ps=517.98u
XMPI3 N3 N2 P3 VRING sg13_lv_pmos w=24u l=0.13u ng=5 ad=4.896p as=4.896p pd=30.84u ps=30.84u
XMNI3 N3 N2 S3 VSS sg13_lv_nmos w=20u l=0.18u ng=4 ad=4.25p as=4.25p pd=26.7u ps=26.7u
XMNS3 S3 ICTL VSS VSS sg13_lv_nmos w=160u l=0.3u ng=32 ad=28.05p as=28.05p pd=176.22u ps=176.22u
XCU3 N3 U3 cap_cmim w=6u l=6u
XMSU3 U3 B0 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.4p as=3.4p pd=21.7u ps=21.7u
XC2U3 N3 T3 cap_cmim w=8.5u l=8.5u
XMS2U3 T3 B1 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.12p as=6.12p pd=39.06u ps=39.06u
XMPU3 N3 B0 U3 VRING sg13_lv_pmos w=0.15u l=0.6u ng=1 ad=0.1p as=0.1p pd=1.34u ps=1.34u
XMP2U3 N3 B1 T3 VRING sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.1p as=0.1p pd=1.34u ps=1.34u
XMDP3 D3 N3 VRING VRING sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDN3 D3 N3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* STAGE 4
XMPS4 P4 VBP VRING VRING sg13_lv_pmos w=480u l=0.3u ng=96 ad=82.45p as=82.45p pd=517.98u ps=517.98u
XMPI4 N4 N3 P4 VRING sg13_lv_pmos w=24u l=0.13u ng=5 ad=4.896p as=4.896p pd=30.84u ps=30.84u
XMNI4 N4 N3 S4 VSS sg13_lv_nmos w=20u l=0.18u ng=4 ad=4.25p as=4.25p pd=26.7u ps=26.7u
XMNS4 S4 ICTL VSS VSS sg13_lv_nmos w=160u l=0.3u ng=32 ad=28.05p as=28.05p pd=176.22u ps=176.22u
XCU4 N4 U4 cap_cmim w=6u l=6u
XMSU4 U4 B0 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.4p as=3.4p pd=21.7u ps=21.7u
XC2U4 N4 T4 cap_cmim w=8.5u l=8.5u
XMS2U4 T4 B1 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.12p as=6.12p pd=39.06u ps=39.06u
XMPU4 N4 B0 U4 VRING sg13_lv_pmos w=0.15u l=0.6u ng=1 ad=0.1p as=0.1p pd=1.34u ps=1.34u
XMP2U4 N4 B1 T4 VRING sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.1p as=0.1p pd=1.34u ps=1.34u
XMDP4 D4 N4 VRING VRING sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDN4 D4 N4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* STAGE 5
XMPS5 P5 VBP VRING VRING sg13_lv_pmos w=480u l=0.3u ng=96 ad=82.45p as=82.45p pd=517.98u ps=517.98u
XMPI5 RO N4 P5 VRING sg13_lv_pmos w=24u l=0.13u ng=5 ad=4.896p as=4.896p pd=30.84u ps=30.84u
XMNI5 RO N4 S5 VSS sg13_lv_nmos w=20u l=0.18u ng=4 ad=4.25p as=4.25p pd=26.7u ps=26.7u
XMNS5 S5 ICTL VSS VSS sg13_lv_nmos w=160u l=0.3u ng=32 ad=28.05p as=28.05p pd=176.22u ps=176.22u
XCU5 RO U5 cap_cmim w=6u l=6u
XMSU5 U5 B0 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.4p as=3.4p pd=21.7u ps=21.7u
XC2U5 RO T5 cap_cmim w=8.5u l=8.5u
XMS2U5 T5 B1 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.12p as=6.12p pd=39.06u ps=39.06u
XMPU5 RO B0 U5 VRING sg13_lv_pmos w=0.15u l=0.6u ng=1 ad=0.1p as=0.1p pd=1.34u ps=1.34u
XMP2U5 RO B1 T5 VRING sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.1p as=0.1p pd=1.34u ps=1.34u
.ends ring
