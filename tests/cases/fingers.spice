* two fingers of one starver drawn in either orientation, a third with another gate, a shorted
* dummy, a shorted dummy MIM, a stage MIM and two wiring capacitors
.subckt slice VRING VSS ICTL N1 S1
X0 VSS ICTL S1 VSS sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.3u pre_layout=0
X1 S1 ICTL VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.85p ps=4.9u w=5u l=0.3u pre_layout=0
X2 N1 S1 VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X3 VRING VRING VRING VRING sg13_lv_pmos ad=0.95p pd=5.38u as=0.78824n ps=7.25432m w=5u l=0.3u pre_layout=0
X4 VSS VSS cap_cmim l=6u w=6u
X5 N1 VSS cap_cmim l=6u w=6u
Cw0 N1 VSS 1.5e-14
Cw1 N1 ICTL 4e-16
.ends slice
