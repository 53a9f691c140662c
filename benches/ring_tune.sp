ring tuning staircase, four bands
.param bit0=0 bit1=0
* part 0 runs all four bands; 1 bands 0 and 1, 2 bands 2 and 3, 3 band 0 alone
.param part=0
.csparam part={part}

* SUPPLIES
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VRG vring_src 0 1.0
RRG vring_src vring 0.5
VLS vring vring_ls 0

* CONTROLS
VEN en_src 0 PWL(0 0 50p {vdd})
REN en_src en 50
VB0 b0_src 0 PWL(0 0 50p {bit0*vdd})
RB0 b0_src b0 50
VB1 b1_src 0 PWL(0 0 50p {bit1*vdd})
RB1 b1_src b1 50

* CONTROL CURRENT STAIRCASE
* Control 0.15 to 0.45 V on a copy of vtoi's R_V, so each corner gets its own rppd value,
* times the ICTL*R_V/VCTRL ratio that vtoi_dc prints at that corner (0.15, 0.30, 0.45 V,
* linear between). 30 ns start-up, then 150 ns a step: 45 ns settling and 16 periods.
VSTAIR stair 0 PWL(0 0.15 180n 0.15 181n 0.225 330n 0.225 331n 0.30 480n 0.30 481n 0.375 630n 0.375 631n 0.45)
VCOPY stair copy 0
XRCOPY copy 0 0 rppd w=2u l=26.1u
.param r015_tt=0.99645 r030_tt=0.98773 r045_tt=0.98717
.param r015_ssc=0.99226 r030_ssc=0.98706 r045_ssc=0.98725
.param r015_ssh=0.99759 r030_ssh=0.98692 r045_ssh=0.98611
.param r015_ffc=0.99558 r030_ffc=0.98810 r045_ffc=0.98779
BRATIO ratio 0 V = vdd < 1.14 ? (temper < 30 ? (v(stair) < 0.3 ? r015_ssc + (r030_ssc - r015_ssc)*(v(stair) - 0.15)/0.15 : r030_ssc + (r045_ssc - r030_ssc)*(v(stair) - 0.3)/0.15) : (v(stair) < 0.3 ? r015_ssh + (r030_ssh - r015_ssh)*(v(stair) - 0.15)/0.15 : r030_ssh + (r045_ssh - r030_ssh)*(v(stair) - 0.3)/0.15)) : (vdd > 1.26 ? (v(stair) < 0.3 ? r015_ffc + (r030_ffc - r015_ffc)*(v(stair) - 0.15)/0.15 : r030_ffc + (r045_ffc - r030_ffc)*(v(stair) - 0.3)/0.15) : (v(stair) < 0.3 ? r015_tt + (r030_tt - r015_tt)*(v(stair) - 0.15)/0.15 : r030_tt + (r045_tt - r030_tt)*(v(stair) - 0.3)/0.15))
BICTL 0 ictl I = i(VCOPY)*v(ratio)

* DEVICE UNDER TEST AND DIVIDER LOAD
Xring vring 0 ictl b0 b1 ro ring
Xls vdd vring_ls 0 en ro out lshift
Xdiv q qn out qn vddd vddd 0 sg13g2_dfrbp_1

.ic v(ro)=0
.save v(vdd) v(vring) v(out) v(ro) v(ictl) v(xring.vbp) v(xring.p3) v(xring.s3) i(VRG) i(VLS) i(VDD) i(VCOPY) v(ratio)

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
let ictl_pts = vector(5)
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
    meas tran ivdd avg i(VDD) from=$&tr1 to=$&tr17
    meas tran icopy avg i(VCOPY) from=$&tr1 to=$&tr17
    meas tran rk avg v(ratio) from=$&tr1 to=$&tr17
    meas tran rail avg v(vring) from=$&tr1 to=$&tr17
    meas tran pmin min v(xring.p3) from=$&tr1 to=$&tr17
    meas tran smax max v(xring.s3) from=$&tr1 to=$&tr17
    let per = (tr17 - tr1)/16
    let fk = 1e-6/per
    let idx = band*5 + k
    let fall[idx] = fk
    let iall[idx] = -(iring - ils)
    let ictl_pts[k] = icopy*rk
    let iring_ua = -(iring - ils)*1e6
    let ishift_ua = (ils - ivdd)*1e6
    let ictl_ua = icopy*rk*1e6
    let duty = 100*(tf1 - tr1)/per
    let pdip_mv = 1000*(rail - pmin)
    let srise_mv = 1000*smax
    set bs = "$&band"
    set ks = "$&k"
    echo "f_b{$bs}_i{$ks}_mhz = $&fk"
    echo "iring_b{$bs}_i{$ks}_ua = $&iring_ua"
    echo "ictl_b{$bs}_i{$ks}_ua = $&ictl_ua"
    echo "ishift_b{$bs}_i{$ks}_ua = $&ishift_ua"
    echo "duty_b{$bs}_i{$ks}_pct = $&duty"
    echo "pdip_b{$bs}_i{$ks}_mv = $&pdip_mv"
    echo "srise_b{$bs}_i{$ks}_mv = $&srise_mv"
    let k = k + 1
  end
  meas tran vbnpp pp v(ictl) from=$&tr1 to=$&tr17
  meas tran vbppp pp v(xring.vbp) from=$&tr1 to=$&tr17
  meas tran vbn avg v(ictl) from=$&tr1 to=$&tr17
  meas tran vbp avg v(xring.vbp) from=$&tr1 to=$&tr17
  meas tran rail avg v(vring) from=$&tr1 to=$&tr17
  echo "vbn_b{$bs}_i4_v = $&vbn"
  echo "vbp_b{$bs}_i4_v = $&vbp"
  echo "rail_b{$bs}_v = $&rail"
  let rbn = 100*vbnpp/vbn
  let rbp = 100*vbppp/(rail - vbp)
  echo "ripple_vbn_b{$bs}_pct = $&rbn"
  echo "ripple_vbp_b{$bs}_pct = $&rbp"
  let band = band + 1
end

echo "window_overruns = $&overruns"

* LINE FIT, OVERLAP, VEFF
* Control points are equally spaced, so the fit runs against the step index.
* C_eff from the ring's own charge at the lowest current, where crowbar current is least;
* V_eff = I_S/(N*C_eff*f) at the top, with I_S eight times ICTL.
let xpts = vector(5)
let band = bfirst
while band < nband
  let y = fall[band*5, band*5+4]
  let xm = mean(xpts)
  let ym = mean(y)
  let slope = mean((xpts - xm)*(y - ym))/mean((xpts - xm)*(xpts - xm))
  let fit = ym + slope*(xpts - xm)
  let span = y[4] - y[0]
  let lin = 100*vecmax(abs(y - fit))/span
  set bs = "$&band"
  echo "lin_b{$bs}_pct = $&lin"
  let ceff = (iall[band*5] - ictl_pts[0])/(5*rail*y[0]*1e6)
  let ceff_ff = ceff*1e15
  let veff = 8*ictl_pts[4]/(5*ceff*y[4]*1e6)
  echo "ceff_b{$bs}_ff = $&ceff_ff"
  echo "veff_b{$bs}_v = $&veff"
  let px = 1e-6/ictl_pts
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
