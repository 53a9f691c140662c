* A ring as the extraction writes it, cut down to what the tune bench reads: stage 3's inverter
* and starver (drain and source swapped, as Magic writes some), the band MIMs and their switches,
* the bias MIMs, and a wiring capacitor. Stage 4's 2Cu is drawn as two 6 um MIMs.
.subckt other VRING VSS
XX1 p3 vbp VRING VRING sg13_lv_pmos w=5u l=0.3u m=2
.ends other
.subckt ring VRING VSS ICTL B0 B1 RO
XF25 vbp vbp VRING VRING sg13_lv_pmos w=5u l=0.3u m=6 pre_layout=0
XF31 vbp ICTL VSS VSS sg13_lv_nmos w=5u l=0.3u m=2 pre_layout=0
X937 ICTL VSS cap_cmim l=24u w=24u
X1015 VRING vbp cap_cmim l=24u w=24u
Cw3 B0 VRING 2.84718e-14
* stage 3
XF3 VRING vbp p3 VRING sg13_lv_pmos w=5u l=0.3u m=96 ad=1.0125e-12 as=9.5e-13
+ pd=5.82167e-06 ps=5.38e-06 pre_layout=0
XF29 n3 n2 p3 VRING sg13_lv_pmos w=4.8u l=0.13u m=5 pre_layout=0
XF36 s3 n2 n3 VSS sg13_lv_nmos w=5u l=0.18u m=4 pre_layout=0
XF7 s3 ICTL VSS VSS sg13_lv_nmos w=5u l=0.3u m=32 pre_layout=0
XF38 d3 n3 VRING VRING sg13_lv_pmos w=2u l=0.13u m=1 pre_layout=0
* band bank: Cu on B0, 2Cu on B1
X570 n1 u1 cap_cmim l=6u w=6u
X298 n2 u2 cap_cmim l=6u w=6u
X1010 n3 u3 cap_cmim l=6u w=6u
X714 n4 u4 cap_cmim l=6u w=6u
X863 RO u5 cap_cmim l=6u w=6u
X137 n1 t1 cap_cmim l=8.5u w=8.5u
X1054 n2 t2 cap_cmim l=8.5u w=8.5u
X687 n3 t3 cap_cmim l=8.5u w=8.5u
X279 n4 t4 cap_cmim l=6u w=6u m=2
X541 RO t5 cap_cmim l=8.5u w=8.5u
XF28 u1 B0 VSS VSS sg13_lv_nmos w=4u l=0.13u m=4 pre_layout=0
XF2 VSS B0 u2 VSS sg13_lv_nmos w=4u l=0.13u m=4 pre_layout=0
XF20 u3 B0 VSS VSS sg13_lv_nmos w=4u l=0.13u m=4 pre_layout=0
XF30 VSS B0 u4 VSS sg13_lv_nmos w=4u l=0.13u m=4 pre_layout=0
XF17 VSS B0 u5 VSS sg13_lv_nmos w=4u l=0.13u m=4 pre_layout=0
XF21 t1 B1 VSS VSS sg13_lv_nmos w=4u l=0.13u m=8 pre_layout=0
XF18 VSS B1 t2 VSS sg13_lv_nmos w=4u l=0.13u m=8 pre_layout=0
XF26 VSS B1 t3 VSS sg13_lv_nmos w=4u l=0.13u m=8 pre_layout=0
XF19 VSS B1 t4 VSS sg13_lv_nmos w=4u l=0.13u m=8 pre_layout=0
XF1 VSS B1 t5 VSS sg13_lv_nmos w=4u l=0.13u m=8 pre_layout=0
* plate bias: stage node to its own plate, gated by the plate's band bit
XF40 n1 B0 u1 VRING sg13_lv_pmos w=0.15u l=0.6u m=1 pre_layout=0
XF41 t1 B1 n1 VRING sg13_lv_pmos w=0.15u l=0.3u m=1 pre_layout=0
XF42 n3 B0 u3 VRING sg13_lv_pmos w=0.15u l=0.6u m=1 pre_layout=0
XF43 n3 B1 t3 VRING sg13_lv_pmos w=0.15u l=0.3u m=1 pre_layout=0
.ends ring
