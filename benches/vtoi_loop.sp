vtoi loop gain by Tian's double injection
VSUP vdd 0 {vdd}
REN vdd en 50
VCS vctrl_source 0 0.15
RCS vctrl_source vctrl 1k
IBIAS ibias 0 10u
Xdut vdd 0 en vctrl ibias ictl loopout loopin vtoi_core
* unpowered vtoi: only a named cell brings in its file, which holds vtoi_core
Xunpowered 0 0 0 0 0 0 vtoi
* copy of the ring's VBN diode
XMD ictl ictl 0 0 sg13_lv_nmos w=20u l=0.3u ng=4 ad=4.25p as=4.25p pd=26.7u ps=26.7u

* PROBE
VINJ loopin loopout dc 0 ac 1
IINJ 0 loopin dc 0 ac 0

* KNOWN LOOP
* two poles, 1.59 and 15.9 MHz, DC gain 5: margin 78.6 deg at 7.1 MHz
GONE middle 0 check_in 0 1m
RMIDDLE middle 0 100k
CMIDDLE middle 0 1p
GTWO 0 check_out middle 0 10u
ROUT check_out 0 10k
COUT check_out 0 1p
VCHECK check_in check_out dc 0 ac 1
ICHECK 0 check_in dc 0 ac 0
RIN check_in 0 10k
CIN check_in 0 1p

.control
foreach control 0.15 0.45
  alter vcs dc = $control
  set label = hi
  if $control < 0.3
    set label = lo
  end

  alter vinj ac = 1
  alter iinj ac = 0
  alter vcheck ac = 1
  alter icheck ac = 0
  ac dec 40 1k 1g
  set voltage_plot = $curplot
  alter vinj ac = 0
  alter iinj ac = 1
  alter vcheck ac = 0
  alter icheck ac = 1
  ac dec 40 1k 1g

  * Middlebrook's combination of the two injections
  let tv = -{$voltage_plot}.v(loopout)/{$voltage_plot}.v(loopin)
  let ti = i(vinj)/(1 - i(vinj))
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = cph(loop)*180/pi
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_deg find loop_deg at=ugf
  let pm = 180 + phase_deg
  let ugf_mhz = ugf/1e6
  let dc_gain_db = loop_db[0]
  echo "pm_{$label}_deg = $&pm"
  echo "ugf_{$label}_mhz = $&ugf_mhz"
  echo "loop_dc_{$label}_db = $&dc_gain_db"
  let low_deg = loop_deg[0]
  echo "debug phase at 1 kHz $&low_deg"

  let tvc = -{$voltage_plot}.v(check_out)/{$voltage_plot}.v(check_in)
  let tic = i(vcheck)/(1 - i(vcheck))
  let check = (tvc*tic - 1)/(tvc + tic + 2)
  let check_db = db(check)
  let check_deg = cph(check)*180/pi
  meas ac check_ugf when check_db=0 fall=1
  meas ac check_phase find check_deg at=check_ugf
  let check_pm = 180 + check_phase
  let check_mhz = check_ugf/1e6
  echo "check_pm_{$label}_deg = $&check_pm"
  let check_dc = check_db[0]
  let check_low = check_deg[0]
  echo "debug check ugf $&check_mhz MHz, dc $&check_dc dB, phase at 1 kHz $&check_low"
end
.endc
.end
