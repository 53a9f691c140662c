* Charge-injection deck body. The pnoise command puts the header and the cells ahead of it, and
* after it the band's parameters (b0 b1 ten tstop), the pulse peak ainj, the control source and
* the pulse train iinj into stage 1's node: a PWL whose corners are breakpoints at every peak,
* zero included, so the reference run takes the same time steps as the pulsed ones.
.include benches/vco.inc
.param ainj=0

.tran 10p {tstop}

.control
save out xdut.xring.n1 xdut.ro
run
wrdata inject.txt v(out) v(xdut.xring.n1) v(xdut.ro)
.endc
