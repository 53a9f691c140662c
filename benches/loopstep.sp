hagvco regulator step: 5 mV on VREF with the VCO running, band 2, control 0.15 and 0.45 V
.include benches/vco.inc
.include benches/running.inc
.param vctl=0.15 dref=5m tref=160n
vctl vctrl_src 0 {vctl}

.control
save out xdut.vring
* Each run ends once 16 ring periods have followed the step's settling (about 100 ns); the
* slower control needs the longer tail.
set controls = ( 0.15 0.45 )
set stops = ( 340n 290n )
let k = 1
foreach control $controls
  set stop = $stops[$&k]
  alterparam vctl=$control
  reset
  tran 20p $stop
  wrdata loopstep_{$control}.txt v(out) v(xdut.vring)
  let k = k + 1
end
.endc
.end
