hagvco function: band 2, control 0.30 V, from enable
.include benches/vco.inc
vctl vctrl_src 0 0.30

.control
save out vdd#branch
tran 10p 330n
wrdata func.txt v(out) i(vdd)
.endc
.end
