* Power deck body. The power command puts the header and the cells ahead of it, and after it
* the band's parameters (b0 b1 tstop) and the control source on vctrl_src.
.include benches/vco.inc
.include benches/running.inc

.tran 10p {tstop}

.control
save out vdd#branch xdut.ro
run
wrdata power.txt v(out) i(vdd) v(xdut.ro)
.endc
