ringreg DC: rail against 1.25 VREF at each ring load, line regulation, dropout, IBIAS, quiescent current

VDD vdd 0 {vdd}
VREFSRC vrefsrc 0 0.8
RREF vrefsrc vref 1k
VSENSE vdd vddcell 0
XDUT vddcell 0 vref vring ibias ringreg

* ring load: starver-sized NMOS mirrored from an ideal current
ILOAD vdd vbn 0.25m
XDIODE vbn vbn 0 0 sg13_lv_nmos w=40u l=0.5u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
VLOAD vring vload 0
XLOAD vload vbn 0 0 sg13_lv_nmos w=40u l=0.5u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u

* vtoi's PMOS diode on IBIAS
VIB ibias_pin ibias 0
XPDIODE ibias_pin ibias_pin vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u

.control
save vring vref i(VSENSE) i(VLOAD) i(VIB) xdut.otaout xdut.xcore.tail xdut.xcore.start

* EN low (divider only), then the ring at its lowest and highest current
set loads = ( 0 0.25m 0.9m )
set names = ( off lo hi )
let k = 1
foreach load $loads
  set nm = $names[$&k]
  alter ILOAD dc = $load
  op
  let vr = v(vring)
  let target = 1.25*v(vref)
  let err = 100*(vr - target)/target
  let il = i(VLOAD)*1e3
  let ib = i(VIB)*1e6
  let icell = i(VSENSE)*1e6
  let st = v(xdut.xcore.start)
  echo "vring_{$nm}_v = $&vr"
  echo "rail_err_{$nm}_pct = $&err"
  echo "iload_{$nm}_ma = $&il"
  echo "ibias_{$nm}_ua = $&ib"
  echo "start_{$nm}_v = $&st"
  if $&k eq 1
    echo "iq_ua = $&icell"
  end

  * line regulation over 1.08 to 1.32 V; pass gate, and OTA output above its tail node, at 1.08 V
  dc VDD 1.08 1.32 0.02
  let line = 1e3*(vecmax(v(vring)) - vecmin(v(vring)))
  let gate = v(xdut.otaout)[0]
  let room = v(xdut.otaout)[0] - v(xdut.xcore.tail)[0]
  echo "line_{$nm}_mv = $&line"
  echo "gate_108_{$nm}_v = $&gate"
  echo "headroom_108_{$nm}_v = $&room"

  * dropout: the supply where the rail has fallen 2 mV below its value at 1.32 V
  dc VDD 0.9 1.32 0.002
  let top = v(vring)[length(v(vring)) - 1]
  let drop = top - 2m
  meas dc vdd_drop when v(vring)=drop cross=last
  let margin = 1e3*(1.08 - vdd_drop)
  echo "dropout_{$nm}_v = $&vdd_drop"
  echo "dropout_margin_{$nm}_mv = $&margin"
  let k = k + 1
end
.endc
.end
