hagvco regulator step: 5 mV on VREF with the VCO running, band 2, control 0.15 and 0.45 V
.include benches/vco.inc
.param vctl=0.15 dref=5m tref=250n
vctl vctrl_src 0 {vctl}

.control
save out xdut.vring
foreach control 0.15 0.45
  alterparam vctl=$control
  reset
  tran 10p 450n
  wrdata loopstep_{$control}.txt v(out) v(xdut.vring)
end
.endc
.end
