hagvco supply: bands 0 and 3, control 0.30 V, VDD 1.08, 1.20 and 1.32 V with B and EN on VDD
.include benches/vco.inc
.include benches/running.inc
.param vsup=1.2
vctl vctrl_src 0 0.30

.control
save out xdut.vring xdut.xvtoi.xcore.sense
* Each run stops once its window can hold 8 periods and one spare from SUPPLY_FROM (120 ns) at
* 0.7 times the slowest corner's frequency of the last full run (ss_cold: band 0 at 0.30 V 651.9
* MHz, band 3 311.8 MHz): 140 ns for band 0 and 165 ns for band 3; a slower band fails the bench.
foreach band 0 3
  if $band = 0
    alterparam b0=0
    alterparam b1=0
    set stop = 140n
  else
    alterparam b0=1
    alterparam b1=1
    set stop = 165n
  end
  foreach volts 1.08 1.20 1.32
    alterparam vsup=$volts
    alterparam vsup0=$volts
    alterparam en0=$volts
    reset
    tran 20p $stop
    wrdata supply_b{$band}_{$volts}.txt v(out) v(xdut.vring) v(xdut.xvtoi.xcore.sense)
  end
end
.endc
.end
