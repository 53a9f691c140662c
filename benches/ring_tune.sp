ring tuning staircase, four bands
.param bit0=0 bit1=0
* part 0 runs all four bands; 1 bands 0 and 1, 2 bands 2 and 3, 3 band 0 alone
.param part=0
.csparam part={part}

* SUPPLIES
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VRG vring_src 0 0.8
RRG vring_src vring 0.5
VLS vring vring_ls 0

* CONTROLS
VEN en_src 0 PWL(0 0 50p {vdd})
REN en_src en 50
VB0 b0_src 0 PWL(0 0 50p {bit0*vdd})
RB0 b0_src b0 50
VB1 b1_src 0 PWL(0 0 50p {bit1*vdd})
RB1 b1_src b1 50

* CONTROL CURRENT STAIRCASE 40 TO 120 UA
* 30 ns start-up, then 150 ns a step: 45 ns settling and up to 105 ns for 16 periods
ICTL 0 ictl PWL(0 40u 180n 40u 181n 60u 330n 60u 331n 80u 480n 80u 481n 100u 630n 100u 631n 120u)

* DEVICE UNDER TEST AND DIVIDER LOAD
Xring vring 0 ictl b0 b1 ro ring
Xls vdd vring_ls 0 en ro out lshift
Xdiv q qn out qn vddd vddd 0 sg13g2_dfrbp_1

.ic v(ro)=0
.save v(vdd) v(out) v(ro) v(ictl) v(xring.vbp) i(VRG) i(VLS)

.control
let bfirst = 0
let nband = 4
if part = 1
  let nband = 2
end
if part = 2
  let bfirst = 2
end
if part = 3
  let nband = 1
end
let fall = vector(20)
let iall = vector(20)
let overruns = 0
let band = bfirst
while band < nband
  let b0v = band - 2*floor(band/2)
  let b1v = floor(band / 2)
  alterparam bit0 = $&b0v
  alterparam bit1 = $&b1v
  reset
  tran 10p 780n 0 10p
  let vmid = 0.5*v(vdd)[0]
  let k = 0
  while k < 5
    let ts = 30n + k*150n + 45n
    let te = 30n + (k+1)*150n
    meas tran tr1 when v(out)=$&vmid rise=1 td=$&ts
    meas tran tr17 when v(out)=$&vmid rise=17 td=$&ts
    meas tran tf1 when v(out)=$&vmid fall=1 td=$&tr1
    if tr17 > te
      let overruns[0] = overruns[0] + 1
    end
    meas tran iring avg i(VRG) from=$&tr1 to=$&tr17
    meas tran ils avg i(VLS) from=$&tr1 to=$&tr17
    let per = (tr17 - tr1)/16
    let fk = 1e-6/per
    let idx = band*5 + k
    let fall[idx] = fk
    let iall[idx] = -(iring - ils)
    let iring_ua = -(iring - ils)*1e6
    let duty = 100*(tf1 - tr1)/per
    set bs = "$&band"
    set ks = "$&k"
    echo "f_b{$bs}_i{$ks}_mhz = $&fk"
    echo "iring_b{$bs}_i{$ks}_ua = $&iring_ua"
    echo "duty_b{$bs}_i{$ks}_pct = $&duty"
    let k = k + 1
  end
  meas tran vbnpp pp v(ictl) from=$&tr1 to=$&tr17
  meas tran vbppp pp v(xring.vbp) from=$&tr1 to=$&tr17
  meas tran vbn avg v(ictl) from=700n to=780n
  echo "vbn_b{$bs}_i4_v = $&vbn"
  meas tran vbp avg v(xring.vbp) from=700n to=780n
  echo "vbp_b{$bs}_i4_v = $&vbp"
  let rbn = 100*vbnpp/vbn
  let rbp = 100*vbppp/(0.8 - vbp)
  echo "ripple_vbn_b{$bs}_pct = $&rbn"
  echo "ripple_vbp_b{$bs}_pct = $&rbp"
  let band = band + 1
end

echo "window_overruns = $&overruns"

* LINE FIT, OVERLAP, VEFF
* stage C from the ring's own charge at the lowest current, where crowbar current is least
let ipts = vector(5)*20u + 40u
let band = bfirst
while band < nband
  let y = fall[band*5, band*5+4]
  let xm = mean(ipts)
  let ym = mean(y)
  let slope = mean((ipts - xm)*(y - ym))/mean((ipts - xm)*(ipts - xm))
  let fit = ym + slope*(ipts - xm)
  let span = y[4] - y[0]
  let lin = 100*vecmax(abs(y - fit))/span
  set bs = "$&band"
  echo "lin_b{$bs}_pct = $&lin"
  let ceff = (iall[band*5] - 40u)/(5*0.8*y[0]*1e6)
  let ceff_ff = ceff*1e15
  let veff = 4*120u/(5*ceff*y[4]*1e6)
  echo "ceff_b{$bs}_ff = $&ceff_ff"
  echo "veff_b{$bs}_v = $&veff"
  let px = 1e-6/ipts
  let py = 1e3/y
  let pxm = mean(px)
  let pym = mean(py)
  let fa = mean((px - pxm)*(py - pym))/mean((px - pxm)*(px - pxm))
  let fb = pym - fa*pxm
  echo "fit_a_b{$bs}_ns_ua = $&fa"
  echo "fit_b_b{$bs}_ns = $&fb"
  let band = band + 1
end
let band = bfirst
while band < nband - 1
  let bn = band + 1
  let ov = 100*(fall[bn*5+4] - fall[band*5])/(fall[bn*5+4] - fall[bn*5])
  set bs = "$&band"
  set ns = "$&bn"
  echo "overlap_{$bs}{$ns}_pct = $&ov"
  let band = band + 1
end
.endc
.end
