ringreg loop gain by Tian's double injection at the OTA output, three ring loads

VDD vdd 0 {vdd}
VREFSRC vrefsrc 0 0.8
RREF vrefsrc vref 1k
XDUT vdd 0 vref vring ibias loopout loopin ringreg_core
* unpowered ringreg: only a named cell brings in its file, which holds ringreg_core
XFILE 0 0 0 nc_vring nc_ibias ringreg

* probe: 0 V in series from the OTA output to the pass gate, current injected into the pass gate
VI loopin loopout dc 0 ac 1
II 0 loopin dc 0 ac 0

* ring load: starver-sized NMOS mirrored from an ideal current
ILOAD vdd vbn 0.25m
XDIODE vbn vbn 0 0 sg13_lv_nmos w=40u l=0.5u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XLOAD vring vbn 0 0 sg13_lv_nmos w=40u l=0.5u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u

* vtoi's PMOS diode on IBIAS
XPDIODE ibias ibias vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u

* known loop for the sign convention: T = 500/((1+s/p1)(1+s/p2)), p1 159.2 kHz, p2 31.83 MHz
VCI cin cout dc 0 ac 1
ICI 0 cin dc 0 ac 0
GC1 cb 0 cin 0 1m
RC1 cb 0 100k
CC1 cb 0 10p
GC2 0 cout cb 0 1m
RC2 cout 0 10k
CC2 cout 0 0.5p
RCA cin 0 10k
CCA cin 0 0.5p

.control
save loopin loopout i(VI) cin cout i(VCI) vring
set loads = ( 0 0.25m 0.9m )
set names = ( off lo hi )
let k = 1
foreach load $loads
  set nm = $names[$&k]
  alter ILOAD dc = $load
  alter VI acmag = 1
  alter II acmag = 0
  alter VCI acmag = 1
  alter ICI acmag = 0
  ac dec 40 1k 10g
  set pv = $curplot
  alter VI acmag = 0
  alter II acmag = 1
  alter VCI acmag = 0
  alter ICI acmag = 1
  ac dec 40 1k 10g
  let tv = -{$pv}.v(loopout)/{$pv}.v(loopin)
  let ti = i(VI)/(1 - i(VI))
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tdb=0 cross=1
  meas ac ph find tph at=ugf
  let pm = 180 + ph
  let ugfm = ugf/1e6
  let t0 = tdb[0]
  echo "pm_{$nm}_deg = $&pm"
  echo "ugf_{$nm}_mhz = $&ugfm"
  echo "t0_{$nm}_db = $&t0"
  let aota = db({$pv}.v(loopout)/{$pv}.v(vring))
  let apass = db({$pv}.v(vring)/{$pv}.v(loopin))
  let a1 = aota[0]
  let a2 = apass[0]
  echo "aota_{$nm}_db = $&a1"
  echo "apass_{$nm}_db = $&a2"
  if $&k eq 1
    let cv = -{$pv}.v(cout)/{$pv}.v(cin)
    let ci = i(VCI)/(1 - i(VCI))
    let ct = (cv*ci - 1)/(cv + ci + 2)
    let cdb = db(ct)
    let cph_deg = 180/pi*cph(ct)
    meas ac cugf when cdb=0 cross=1
    meas ac cph find cph_deg at=cugf
    let cpm = 180 + cph
    let f = frequency
    let s = j(2*pi*f)
    let ref = 500/((1 + s/(2*pi*159.15e3))*(1 + s/(2*pi*31.83e6)))
    let rdb = db(ref)
    let rph = 180/pi*cph(ref)
    meas ac rugf when rdb=0 cross=1
    meas ac rph find rph at=rugf
    let rpm = 180 + rph
    echo "pm_check_deg = $&cpm"
    echo "pm_check_ref_deg = $&rpm"
  end
  let k = k + 1
end
.endc
.end
