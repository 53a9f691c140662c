.subckt ring VRING VSS ICTL B0 B1 RO

* BIAS
* diode and leg: 5 um fingers, L = 0.5 um, about 0.35 V at 120 uA (tt) to leave vtoi headroom
XMBN ICTL ICTL VSS VSS sg13_lv_nmos w=40u l=0.5u ng=8 ad=7.65p as=7.65p pd=48.06u ps=48.06u
XMLEG VBP ICTL VSS VSS sg13_lv_nmos w=40u l=0.5u ng=8 ad=7.65p as=7.65p pd=48.06u ps=48.06u
* wide and short so VBP stays near 0.3 V and the leg stays saturated
XMBP VBP VBP VRING VRING sg13_lv_pmos w=60u l=0.3u ng=12 ad=11.05p as=11.05p pd=69.42u ps=69.42u
* starver gates already add about 4 pF to each bias node
XCBN ICTL VSS cap_cmim w=24u l=24u
XCBP VRING VBP cap_cmim w=24u l=24u

* STAGE 1
* starvers 4:1 to MBP and MBN, finger for finger
XMPS1 P1 VBP VRING VRING sg13_lv_pmos w=240u l=0.3u ng=48 ad=41.65p as=41.65p pd=261.7u ps=261.7u
* inverter PMOS at minimum length: most current per fF at ss_cold
XMPI1 N1 RO P1 VRING sg13_lv_pmos w=15u l=0.13u ng=3 ad=3.4p as=3.4p pd=21.36u ps=21.36u
* inverter NMOS at 0.25 um: lower Vtn than at 0.13 um
XMNI1 N1 RO S1 VSS sg13_lv_nmos w=8u l=0.25u ng=2 ad=2.04p as=2.04p pd=13.02u ps=13.02u
XMNS1 S1 ICTL VSS VSS sg13_lv_nmos w=160u l=0.5u ng=32 ad=28.05p as=28.05p pd=176.2u ps=176.2u
* band bank: Cu 25 fF, 2Cu 50 fF; switches keep Ron*Cu under 3 ps at ss_cold
XC01 N1 VSS cap_cmim w=2u l=2u
XCU1 N1 U1 cap_cmim w=4u l=4u
XMSU1 U1 B0 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.04p as=2.04p pd=13.02u ps=13.02u
XC2U1 N1 T1 cap_cmim w=5.7u l=5.7u
XMS2U1 T1 B1 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.4p as=3.4p pd=21.7u ps=21.7u
* copy of the lshift input inverter, so every stage sees the load of RO
XMDP1 D1 N1 VRING VRING sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDN1 D1 N1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* STAGE 2
XMPS2 P2 VBP VRING VRING sg13_lv_pmos w=240u l=0.3u ng=48 ad=41.65p as=41.65p pd=261.7u ps=261.7u
XMPI2 N2 N1 P2 VRING sg13_lv_pmos w=15u l=0.13u ng=3 ad=3.4p as=3.4p pd=21.36u ps=21.36u
XMNI2 N2 N1 S2 VSS sg13_lv_nmos w=8u l=0.25u ng=2 ad=2.04p as=2.04p pd=13.02u ps=13.02u
XMNS2 S2 ICTL VSS VSS sg13_lv_nmos w=160u l=0.5u ng=32 ad=28.05p as=28.05p pd=176.2u ps=176.2u
XC02 N2 VSS cap_cmim w=2u l=2u
XCU2 N2 U2 cap_cmim w=4u l=4u
XMSU2 U2 B0 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.04p as=2.04p pd=13.02u ps=13.02u
XC2U2 N2 T2 cap_cmim w=5.7u l=5.7u
XMS2U2 T2 B1 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.4p as=3.4p pd=21.7u ps=21.7u
XMDP2 D2 N2 VRING VRING sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDN2 D2 N2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* STAGE 3
XMPS3 P3 VBP VRING VRING sg13_lv_pmos w=240u l=0.3u ng=48 ad=41.65p as=41.65p pd=261.7u ps=261.7u
XMPI3 N3 N2 P3 VRING sg13_lv_pmos w=15u l=0.13u ng=3 ad=3.4p as=3.4p pd=21.36u ps=21.36u
XMNI3 N3 N2 S3 VSS sg13_lv_nmos w=8u l=0.25u ng=2 ad=2.04p as=2.04p pd=13.02u ps=13.02u
XMNS3 S3 ICTL VSS VSS sg13_lv_nmos w=160u l=0.5u ng=32 ad=28.05p as=28.05p pd=176.2u ps=176.2u
XC03 N3 VSS cap_cmim w=2u l=2u
XCU3 N3 U3 cap_cmim w=4u l=4u
XMSU3 U3 B0 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.04p as=2.04p pd=13.02u ps=13.02u
XC2U3 N3 T3 cap_cmim w=5.7u l=5.7u
XMS2U3 T3 B1 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.4p as=3.4p pd=21.7u ps=21.7u
XMDP3 D3 N3 VRING VRING sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDN3 D3 N3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* STAGE 4
XMPS4 P4 VBP VRING VRING sg13_lv_pmos w=240u l=0.3u ng=48 ad=41.65p as=41.65p pd=261.7u ps=261.7u
XMPI4 N4 N3 P4 VRING sg13_lv_pmos w=15u l=0.13u ng=3 ad=3.4p as=3.4p pd=21.36u ps=21.36u
XMNI4 N4 N3 S4 VSS sg13_lv_nmos w=8u l=0.25u ng=2 ad=2.04p as=2.04p pd=13.02u ps=13.02u
XMNS4 S4 ICTL VSS VSS sg13_lv_nmos w=160u l=0.5u ng=32 ad=28.05p as=28.05p pd=176.2u ps=176.2u
XC04 N4 VSS cap_cmim w=2u l=2u
XCU4 N4 U4 cap_cmim w=4u l=4u
XMSU4 U4 B0 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.04p as=2.04p pd=13.02u ps=13.02u
XC2U4 N4 T4 cap_cmim w=5.7u l=5.7u
XMS2U4 T4 B1 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.4p as=3.4p pd=21.7u ps=21.7u
XMDP4 D4 N4 VRING VRING sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDN4 D4 N4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* STAGE 5
XMPS5 P5 VBP VRING VRING sg13_lv_pmos w=240u l=0.3u ng=48 ad=41.65p as=41.65p pd=261.7u ps=261.7u
XMPI5 RO N4 P5 VRING sg13_lv_pmos w=15u l=0.13u ng=3 ad=3.4p as=3.4p pd=21.36u ps=21.36u
XMNI5 RO N4 S5 VSS sg13_lv_nmos w=8u l=0.25u ng=2 ad=2.04p as=2.04p pd=13.02u ps=13.02u
XMNS5 S5 ICTL VSS VSS sg13_lv_nmos w=160u l=0.5u ng=32 ad=28.05p as=28.05p pd=176.2u ps=176.2u
XC05 RO VSS cap_cmim w=2u l=2u
XCU5 RO U5 cap_cmim w=4u l=4u
XMSU5 U5 B0 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.04p as=2.04p pd=13.02u ps=13.02u
XC2U5 RO T5 cap_cmim w=5.7u l=5.7u
XMS2U5 T5 B1 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.4p as=3.4p pd=21.7u ps=21.7u
.ends ring
