ringreg zero-current state: supply up, pass gate at VDD, rail and bias at 0 V, then released

VDD vdd 0 {vdd}
VREFSRC vrefsrc 0 0.8
RREF vrefsrc vref 1k
XDUT vdd 0 vref vring ibias ringreg

* ring load: starver-sized NMOS mirrored from an ideal current
ILOAD vdd vbn 0.25m
XDIODE vbn vbn 0 0 sg13_lv_nmos w=40u l=0.5u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XLOAD vring vbn 0 0 sg13_lv_nmos w=40u l=0.5u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u

* vtoi's PMOS diode on IBIAS
VIB ibias_pin ibias 0
XPDIODE ibias_pin ibias_pin vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u

* Held by the operating point and let go at t = 0 (no uic, so every other node starts consistent).
.ic v(vring)=0 v(xdut.otaout)={vdd} v(xdut.xcore.bias)=0

.control
save vring vref i(VIB)
tran 2n 1u
meas tran vring_end find v(vring) at=1u
meas tran vref_end find v(vref) at=1u
meas tran ib_end find i(VIB) at=1u
let target = 1.25*vref_end
let err = 100*abs(vring_end - target)/target
let ib = ib_end*1e6
echo "zero_err_pct = $&err"
echo "zero_ibias_ua = $&ib"
let near = 0.99*target
meas tran t_up when v(vring)=near cross=1
let tup = t_up*1e9
echo "zero_t99_ns = $&tup"
.endc
.end
