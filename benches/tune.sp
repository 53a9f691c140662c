* Tune deck body. The tune command puts the header and the cells ahead of it, and after it the band's
* parameters (vsup b0 b1 ten tstop) and the control staircase on vctrl_src.
.include benches/vco.inc

.tran 10p {tstop}

.control
save out
run
wrdata tune.txt v(out)
.endc
