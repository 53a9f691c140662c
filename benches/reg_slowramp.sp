ringreg start-up on a slow supply: ramped from zero in 20 us, every node at 0 V, ring load 0.2 mA

VDD vdd 0 pwl(0 0 20u {vdd})
VREFSRC vrefsrc 0 0.8
RREF vrefsrc vref 1k
XDUT vdd 0 vref vring ibias ringreg

* ring load: starver-sized NMOS mirrored from an ideal current
ILOAD vdd vbn 0.2m
XDIODE vbn vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XLOAD vring vbn 0 0 sg13_lv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* vtoi's PMOS diode on IBIAS
VIB ibias_pin ibias 0
XPDIODE ibias_pin ibias_pin vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.control
save vring i(VIB)
tran 5n 21u uic
meas tran vring_end find v(vring) at=21u
meas tran ib_end find i(VIB) at=21u
meas tran t_up when v(vring)=0.792 cross=1
let err = 100*abs(vring_end - 0.8)/0.8
let ib = ib_end*1e6
let tup = t_up*1e9
echo "startup_err_pct = $&err"
echo "startup_ibias_ua = $&ib"
echo "startup_t99_ns = $&tup"
.endc
.end
