ringreg rail ripple under a pulsed ring current, and the rail droop when the ring starts

VDD vdd 0 {vdd}
VREFSRC vrefsrc 0 0.8
RREF vrefsrc vref 1k
XDUT vdd 0 vref vring ibias ringreg
XPDIODE ibias ibias vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u

* ring current: none while EN is low, then a 20 ns ramp to 0.9 mA at 50 ns, drawn as 1.8 mA
* in gaps between stage handovers (1.8 mA for half of every 133 ps, five stages at 1.5 GHz) from 350 ns
ISTEP vring 0 pwl(0 0 50n 0 70n 0.9m)
IPULSE vring 0 pulse(0 1.8m 350n 10p 10p 56.7p 133.3p)
IMEAN 0 vring pwl(0 0 350n 0 350.02n 0.9m)

.control
save vring
tran 10p 500n
meas tran vpre find v(vring) at=49n
meas tran vmin min v(vring) from=50n to=340n
meas tran vend find v(vring) at=340n
meas tran t_in when v(vring)=vend-1m cross=last from=70n to=340n
meas tran rmax max v(vring) from=420n to=500n
meas tran rmin min v(vring) from=420n to=500n
meas tran ravg avg v(vring) from=420n to=500n
let droop = (vpre - vmin)*1e3
let tin = (t_in - 50n)*1e9
let ripple = (rmax - rmin)*1e3
let shift = (ravg - vend)*1e3
echo "droop_mv = $&droop"
echo "settle_0p1pct_ns = $&tin"
echo "ripple_pp_mv = $&ripple"
echo "ripple_mean_shift_mv = $&shift"
.endc
.end
