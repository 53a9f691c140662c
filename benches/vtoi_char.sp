* V-to-I characterisation body, for the model. The tune command puts the header and the cells ahead
* of it. vtoi as the top wires it: its bias from the regulator, its output into a copy of the ring's
* VBN diode; VCTRL swept over the control range and a little beyond.
.param vsup={vdd}

VDD vdd 0 {vsup}
REN vdd en 50
VREFSRC vref_src 0 0.8
RREF vref_src vref 1k
VCS vctrl_src 0 0.3
RCS vctrl_src vctrl 1k

XREG vdd 0 vref vring ibias ringreg
XVTOI vdd 0 en vctrl ibias ictl vtoi
VMEAS ictl ring_diode 0
* copy of the ring's VBN diode
XMD ring_diode ring_diode 0 0 sg13_lv_nmos w=20u l=0.3u ng=4 ad=4.25p as=4.25p pd=26.7u ps=26.7u

.control
dc vcs 0.15 0.45 0.025
wrdata vtoi.txt i(vmeas)
.endc
