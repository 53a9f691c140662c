band switch on-resistance, unit capacitance and the stage node's load
* copies of the unit switch and unit capacitor of the ring's band bank
VG g 0 {vdd}
VD d 0 10m
XSW d g 0 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.4p as=3.4p pd=21.7u ps=21.7u
VC c 0 DC 0 AC 1
XCU c 0 cap_cmim w=6u l=6u
* off switches, drain at the off plate's mean level (0.6 V): their capacitance from .ac, since
* the model's cdd leaves out the drain junction
VSU su 0 DC 0.6 AC 1
XSWU su 0 0 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.4p as=3.4p pd=21.7u ps=21.7u
VS2U s2u 0 DC 0.6 AC 1
XSW2U s2u 0 0 0 sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.12p as=6.12p pd=39.06u ps=39.06u
* copies of the plate bias devices, band off: node at the rail's 1.0 V, plate 50 mV below, gate
* at 0; and band on: gate at VDD, plate at VSS
VPN pn 0 1.0
VPU pu 0 0.95
VPT pt 0 0.95
XPU pn 0 pu vrr sg13_lv_pmos w=0.15u l=0.6u ng=1 ad=0.1p as=0.1p pd=1.34u ps=1.34u
XPT pn 0 pt vrr sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.1p as=0.1p pd=1.34u ps=1.34u
VPUOFF puo 0 0
XPUOFF pn g puo vrr sg13_lv_pmos w=0.15u l=0.6u ng=1 ad=0.1p as=0.1p pd=1.34u ps=1.34u

* RING HELD AT MID-RAIL
* every stage node held at 0.5 V; the AC current of VN2 is the whole load of N2, band 0
VRR vrr 0 1.0
VLS vrr vrr_ls 0
ICT 0 ictl 80u
Xr vrr 0 ictl 0 0 ro ring
Xls vdd vrr_ls 0 vdd ro out lshift
VDD vdd 0 {vdd}
VN1 xr.n1 0 0.5
VN2 xr.n2 0 DC 0.5 AC 1
VN3 xr.n3 0 0.5
VN4 xr.n4 0 0.5
VN5 ro 0 0.5

.control
op
let ron = 10m/(-i(VD))
echo "ron_ohm = $&ron"
set ronv = "$&ron"
let cgate = 1e15*(@n.xr.xmpi3.nsg13_lv_pmos[cgg] + @n.xr.xmni3.nsg13_lv_nmos[cgg])
let cdummy = 1e15*(@n.xr.xmdp2.nsg13_lv_pmos[cgg] + @n.xr.xmdn2.nsg13_lv_nmos[cgg])
* inner nodes from the model's intrinsic charges alone (cdd, css), junctions left out
let cpnode = 1e15*(@n.xr.xmps2.nsg13_lv_pmos[cdd] + @n.xr.xmpi2.nsg13_lv_pmos[css])
let csnode = 1e15*(@n.xr.xmns2.nsg13_lv_nmos[cdd] + @n.xr.xmni2.nsg13_lv_nmos[css])
let rpu = 50m/i(VPU)/1e3
let rpt = 50m/i(VPT)/1e3
let ileak = i(VPUOFF)*1e12
echo "plate_u_r_kohm = $&rpu"
echo "plate_t_r_kohm = $&rpt"
echo "plate_u_off_pa = $&ileak"
echo "load_next_gates_ff = $&cgate"
echo "load_dummy_ff = $&cdummy"
echo "inner_p_ff = $&cpnode"
echo "inner_s_ff = $&csnode"
ac lin 1 1e6 1e6
let cu = -imag(i(VC))/(2*pi*1e6)
let tau = $ronv*real(cu)*1e12
let cu_ff = real(cu)*1e15
echo "cu_ff = $&cu_ff"
echo "ron_cu_ps = $&tau"
let cn2 = 1e15*abs(imag(i(VN2)))/(2*pi*1e6)
echo "load_n2_total_ff = $&cn2"
let cswu = 1e15*abs(imag(i(VSU)))/(2*pi*1e6)
let csw2u = 1e15*abs(imag(i(VS2U)))/(2*pi*1e6)
echo "switch_u_off_ff = $&cswu"
echo "switch_2u_off_ff = $&csw2u"
.endc
.end
