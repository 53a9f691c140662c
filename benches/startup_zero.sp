hagvco start-up from the zero-current state: VDD up, pass gate at VDD, rail and bias at 0 V, released
.include benches/vco.inc
.param ten=2u b0=1 b1=1
vctl vctrl_src 0 0.15

* Held through the operating point and let go at t = 0. Without uic every other node starts
* consistent with these, so only a working start-up can leave this state.
.ic v(xdut.vring)=0 v(xdut.xreg.otaout)={vsup} v(xdut.xreg.xcore.bias)=0

.control
save xdut.vring vref
tran 1n 1u
meas tran rail avg v(xdut.vring) from=0.95u to=1u
meas tran ref avg v(vref) from=0.95u to=1u
let target = 1.25 * ref
let rail_err = 100 * abs(rail - target) / target
echo "rail_err_pct = $&rail_err"
echo "rail_v = $&rail"
.endc
.end
