vtoi dc transfer, tracking and headroom
VSUP vdd 0 {vdd}
REN vdd en 50
VCS vctrl_source 0 0.3
RCS vctrl_source vctrl 1k
IBIAS ibias 0 10u
Xdut vdd 0 en vctrl ibias ictl vtoi
VMEAS ictl ring_diode 0
* copy of the ring's VBN diode
XMD ring_diode ring_diode 0 0 sg13_lv_nmos w=20u l=0.3u ng=4 ad=4.25p as=4.25p pd=26.7u ps=26.7u

* copy of R_V (same w and l as XRV in the cell) at the sense voltage
ECOPY copy 0 xdut.xcore.sense 0 1
VCOPY copy copy_r 0
XRCOPY copy_r 0 0 rppd w=2u l=26.1u

.control
foreach label 015 030 045
  alter vcs dc = $label/100
  op
  let ictl_ua = i(vmeas)*1e6
  let track_pct = (v(xdut.xcore.sense)/v(vctrl) - 1)*100
  let rv_ohm = v(xdut.xcore.sense)/i(vcopy)
  let ratio = i(vmeas)*rv_ohm/v(vctrl)
  let mirror_pct = (i(vmeas)/i(vcopy) - 1)*100
  let margin = vector(4)
  let margin[0] = v(xdut.xcore.tailsupply) - v(xdut.xcore.tail) - @n.xdut.xcore.xmt.nsg13_lv_pmos[vdss]
  let margin[1] = v(xdut.xcore.tail) - v(xdut.xcore.diode) - @n.xdut.xcore.xmp1.nsg13_lv_pmos[vdss]
  let margin[2] = v(xdut.xcore.tail) - v(xdut.loop) - @n.xdut.xcore.xmp2.nsg13_lv_pmos[vdss]
  let margin[3] = v(xdut.loop) - @n.xdut.xcore.xmn2.nsg13_lv_nmos[vdss]
  let headroom_mv = vecmin(margin)*1000
  let mirror_mv = (v(vdd) - v(xdut.xcore.outmid) - @n.xdut.xcore.xmm2.nsg13_lv_pmos[vdss])*1000
  let cascode_mv = (v(xdut.xcore.outmid) - v(ictl) - @n.xdut.xcore.xmc2.nsg13_lv_pmos[vdss])*1000
  echo "ictl_v{$label}_ua = $&ictl_ua"
  echo "track_v{$label}_pct = $&track_pct"
  echo "ratio_v{$label} = $&ratio"
  echo "mirror_v{$label}_pct = $&mirror_pct"
  echo "ota_out_v{$label}_v = $&v(xdut.loop)"
  echo "headroom_v{$label}_mv = $&headroom_mv"
  let mirror_vsg = v(vdd) - v(xdut.xcore.mirror)
  echo "debug {$label}: rv $&rv_ohm margins $&margin mirror $&mirror_mv cascode $&cascode_mv ictl_node $&v(ictl) cascode_gate $&v(xdut.xcore.cascode) mirror_vsg $&mirror_vsg mirror_vdsat $&@n.xdut.xcore.xmm2.nsg13_lv_pmos[vdss]"
end

* output compliance at 0.45 V control, ICTL node moved over 0.3 to 0.75 V
set vdiode = $&v(ring_diode)
set inom = $&i(vmeas)
alter vmeas dc = 0.3 - $vdiode
op
set ilow = $&i(vmeas)
alter vmeas dc = 0.75 - $vdiode
op
let hold_pct = (i(vmeas) - $ilow)/$inom*100
echo "hold_v045_pct = $&hold_pct"
alter vmeas dc = 0

* supply at 0.30 V control
alter vcs dc = 0.30
alter vsup dc = 1.08
op
set ilow = $&i(vmeas)
alter vsup dc = 1.20
op
set imid = $&i(vmeas)
alter vsup dc = 1.32
op
let currents = vector(3)
let currents[0] = $ilow
let currents[1] = $imid
let currents[2] = i(vmeas)
let supply_pct = (vecmax(currents) - vecmin(currents))/$imid*100
echo "supply_v030_pct = $&supply_pct"
echo "debug supply: $&currents"
.endc
.end
