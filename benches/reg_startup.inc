* ringreg start-up from a supply ramped from zero, every node at 0 V, ring load 0.2 mA.
* A deck sets tramp (the ramp) and tstep (the largest time step) before including this file;
* the run ends 1 us after the ramp.
.param tstop={tramp + 1u}
.csparam tstop={tstop}
.csparam tstep={tstep}

VDD vdd 0 pwl(0 0 {tramp} {vdd})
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
tran $&tstep $&tstop uic
* the last time point: tstop printed back from a vector can land just past the run's end
let last = length(vring) - 1
let ivib = i(VIB)
let vring_end = vring[last]
let ib_end = ivib[last]
meas tran t_up when v(vring)=0.792 cross=1
let err = 100*abs(vring_end - 0.8)/0.8
let ib = ib_end*1e6
let tup = t_up*1e9
echo "startup_err_pct = $&err"
echo "startup_ibias_ua = $&ib"
echo "startup_t99_ns = $&tup"
.endc
