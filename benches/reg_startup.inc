* ringreg start-up from a supply ramped from zero, every node at 0 V, ring load 0.25 mA.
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
ILOAD vdd vbn 0.25m
XDIODE vbn vbn 0 0 sg13_lv_nmos w=40u l=0.5u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XLOAD vring vbn 0 0 sg13_lv_nmos w=40u l=0.5u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u

* vtoi's PMOS diode on IBIAS
VIB ibias_pin ibias 0
XPDIODE ibias_pin ibias_pin vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u

.control
save vring vref i(VIB)
tran $&tstep $&tstop uic
* the last time point: tstop printed back from a vector can land just past the run's end
let last = length(vring) - 1
let ivib = i(VIB)
let target = 1.25*vref[last]
let vring_end = vring[last]
let ib_end = ivib[last]
let near = 0.99*target
meas tran t_up when v(vring)=near cross=1
let err = 100*abs(vring_end - target)/target
let ib = ib_end*1e6
let tup = t_up*1e9
echo "startup_err_pct = $&err"
echo "startup_ibias_ua = $&ib"
echo "startup_t99_ns = $&tup"
.endc
