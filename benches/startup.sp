hagvco start-up: VDD ramped from zero in 1 us, EN on VDD, band 3, control 0.15 V
.include benches/vco.inc
.param vsup0=0 tramp=1u ten=0 ten_edge=1u b0=1 b1=1
vctl vctrl_src 0 0.15

.control
save xdut.vring vref
* The step is capped at 50 ps, not 20: for 2 us of a slow ring (band 3 at 0.15 V) the cap, not the
* edges, set many steps. At tt the rail read 0.15702% against 0.15681% at 20 ps, in 181 against
* 219 CPU-seconds; a 200 ps cap ran no faster.
tran 50p 2u
meas tran rail avg v(xdut.vring) from=1.95u to=2u
meas tran ref avg v(vref) from=1.95u to=2u
let target = 1.25 * ref
let rail_err = 100 * abs(rail - target) / target
echo "rail_err_pct = $&rail_err"
echo "rail_v = $&rail"
.endc
.end
