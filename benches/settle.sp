hagvco settling after enable: band 3 at 0.15 V and band 0 at 0.45 V
.include benches/vco.inc
.param vctl=0.15
vctl vctrl_src 0 {vctl}

.control
* Each run ends once its last 16 periods, the final value, can begin 150 ns after the 200 ns point
* (measure/post.py): band 3 at 0.15 V needs 500 ns at ss_cold (about 190 MHz); band 0 at 0.45 V,
* 830 MHz there and faster elsewhere, 410 ns.
save out
alterparam b0=1
alterparam b1=1
alterparam vctl=0.15
reset
tran 20p 500n
wrdata settle_lo.txt v(out)
alterparam b0=0
alterparam b1=0
alterparam vctl=0.45
reset
tran 20p 410n
wrdata settle_hi.txt v(out)
.endc
.end
