* Ring alone at a fixed control current on the 1.0 V rail, its band bits at {bits} times VDD
* (0 or 1, both bits alike) and run to {tstop}; the deck that includes it sets both.
* SUPPLIES
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VRG vring 0 1.0

* CONTROLS
VEN en 0 {vdd}
VB0 b0 0 {bits*vdd}
VB1 b1 0 {bits*vdd}
ICTL 0 ictl 100u

* RING, ITS LEVEL SHIFTER AND THE DIVIDER LOAD
Xring vring 0 ictl b0 b1 ro ring
Xls vdd vring 0 en ro out lshift
Xdiv q qn out qn vddd vddd 0 sg13g2_dfrbp_1

.ic v(ro)=0
.control
save v(out) v(vdd)
tran 10p $&tstop 0 10p

* 16 periods from 20 ns, after the bias and the ring have settled
let vmid = 0.5*v(vdd)[0]
meas tran tr1 when v(out)=$&vmid rise=1 td=20n
meas tran tr17 when v(out)=$&vmid rise=17 td=20n
let f_mhz = 16e-6/(tr17 - tr1)
echo "f_mhz = $&f_mhz"
.endc
