ringreg DC: rail at each ring load, line regulation, IBIAS, quiescent current, headroom

VDD vdd 0 {vdd}
VREFSRC vrefsrc 0 0.8
RREF vrefsrc vref 1k
VSENSE vdd vddcell 0
XDUT vddcell 0 vref vring ibias ringreg

* ring load: starver-sized NMOS mirrored from an ideal current
ILOAD vdd vbn 0.2m
XDIODE vbn vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
VLOAD vring vload 0
XLOAD vload vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* vtoi's PMOS diode on IBIAS
VIB ibias_pin ibias 0
XPDIODE ibias_pin ibias_pin vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.control
save vring i(VSENSE) i(VLOAD) i(VIB) xdut.otaout xdut.xcore.tail

* EN low (bleeder only), then the ring at 0.15 V and 0.45 V control
set loads = ( 0 0.2m 0.6m )
set names = ( off lo hi )
let k = 1
foreach load $loads
  set nm = $names[$&k]
  alter ILOAD dc = $load
  op
  let vr = v(vring)
  let il = i(VLOAD)*1e3
  let ib = i(VIB)*1e6
  let icell = i(VSENSE)*1e6
  echo "vring_{$nm}_v = $&vr"
  echo "iload_{$nm}_ma = $&il"
  echo "ibias_{$nm}_ua = $&ib"
  if $&k eq 1
    echo "iq_ua = $&icell"
  end

  * line regulation over 1.08 to 1.32 V; OTA output above its tail node at 1.08 V
  dc VDD 1.08 1.32 0.12
  let line = 100*(v(vring)[2] - v(vring)[0])/0.8
  let room = v(xdut.otaout)[0] - v(xdut.xcore.tail)[0]
  echo "line_{$nm}_pct = $&line"
  echo "headroom_108_{$nm}_v = $&room"
  let k = k + 1
end
.endc
.end
