* Ring characterisation body. The tune command puts the header and the cells ahead of it, and
* after it the band's parameters (vsup b0 b1 tstop), the RO wire as the top draws it, and the
* current staircase on ICTL.
* The ring as the top wires it: the level shifter on RO with OUT's load (as in vco_core.inc), a rail at
* 1.25 x 0.8 V from a source, and the bias current from an ideal source.
.param vsup={vdd} b0=0 b1=0 vring=1.0

VDD vdd 0 {vsup}
VDDD vddd 0 {vsup}
VRG vring 0 {vring}
VLS vring vring_ls 0
VB0 b0 0 {vsup*b0}
VB1 b1 0 {vsup*b1}

XRING vring 0 ictl b0 b1 ro ring
XLS vdd vring_ls 0 vdd ro out lshift
XOUT out div_clk vddd 0 out_load
XDIV div_clk vddd 0 divider_clock
.include benches/out_load.inc

.ic v(ro)=0
.tran 20p {tstop}

.control
save out i(VRG) i(VLS)
run
wrdata ring.txt v(out) i(VRG) i(VLS)
.endc
