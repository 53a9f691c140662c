vtoi restart after enable
VSUP vdd 0 {vdd}
VEN en_source 0 pwl(0 0 20n 0 20.05n {vdd})
REN en_source en 50
VCS vctrl_source 0 0.15
RCS vctrl_source vctrl 1k
IBIAS ibias 0 10u
Xdut vdd 0 en vctrl ibias ictl vtoi
VMEAS ictl ring_diode 0
* copy of the ring's VBN diode
XMD ring_diode ring_diode 0 0 sg13_lv_nmos w=20u l=0.3u ng=4 ad=4.25p as=4.25p pd=26.7u ps=26.7u

.control
save i(vmeas) i(vsup)
foreach control 0.15 0.45
  alter vcs dc = $control
  set label = hi
  if $control < 0.3
    set label = lo
  end
  tran 0.1n 600n
  meas tran ictl_off find i(vmeas) at=19n
  meas tran supply_off find i(vsup) at=19n
  meas tran ictl_early find i(vmeas) at=140n
  meas tran ictl_final find i(vmeas) at=600n
  let error_pct = (ictl_early/ictl_final - 1)*100
  let off_ua = ictl_off*1e6
  let standby_ua = -supply_off*1e6
  let final_ua = ictl_final*1e6
  meas tran ictl_peak max i(vmeas) from=20n to=600n
  let overshoot_pct = (ictl_peak/ictl_final - 1)*100
  let error = abs(i(vmeas)/ictl_final - 1)
  meas tran settled when error=0.005 fall=last
  let settle_ns = settled*1e9 - 20
  echo "en_err_{$label}_pct = $&error_pct"
  echo "standby_{$label}_ua = $&standby_ua"
  echo "en_overshoot_{$label}_pct = $&overshoot_pct"
  echo "debug {$label}: off $&off_ua uA, final $&final_ua uA, last entry into 0.5% at $&settle_ns ns after EN"
end
.endc
.end
