hagvco function: band 2, control 0.30 V, from enable
.include benches/vco.inc
vctl vctrl_src 0 0.30

.control
save out vdd#branch xdut.xring.u1 xdut.xring.u2 xdut.xring.u3 xdut.xring.u4 xdut.xring.u5
+ xdut.xring.t1 xdut.xring.t2 xdut.xring.t3 xdut.xring.t4 xdut.xring.t5
tran 10p 330n
wrdata func.txt v(out) i(vdd)
* the band capacitors' lower plates: U off in band 2, T on
set wr_singlescale
wrdata func_plates.txt v(xdut.xring.u1) v(xdut.xring.u2) v(xdut.xring.u3) v(xdut.xring.u4)
+ v(xdut.xring.u5) v(xdut.xring.t1) v(xdut.xring.t2) v(xdut.xring.t3) v(xdut.xring.t4) v(xdut.xring.t5)
.endc
.end
