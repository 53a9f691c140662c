level shifter alone at the band 0 top, on the 1.0 V ring rail
.param fin=2g tedge=120p
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VRG vring 0 1.0
VEN en_src 0 PWL(0 0 2n 0 2.05n {vdd})
REN en_src en 50
VRO ro_src 0 PULSE(0 1.0 0 {tedge} {tedge} {0.5/fin-tedge} {1/fin})
RRO ro_src ro 1k
Xls vdd vring 0 en ro out lshift
* OUT as in use: the wire, the prescaler's clock pin, and the divider's first flip-flop whole,
* as a toggle, all on their own supply
xout out div_clk vddd 0 out_load
Xdiv q qn div_clk qn vddd vddd 0 sg13g2_dfrbp_1
.include benches/out_load.inc
.control
save v(out) v(q) v(ro) v(vdd)
tran 2p 16n 0 2p

* edges from 6 ns, after EN and the flip-flop have settled
let vmid = 0.5*v(vdd)[0]
meas tran tr1 when v(out)=$&vmid rise=1 td=6n
meas tran tr9 when v(out)=$&vmid rise=9 td=6n
meas tran ir1 when v(ro)=0.5 rise=1 td=6n
meas tran ir9 when v(ro)=0.5 rise=9 td=6n
meas tran qr1 when v(q)=$&vmid rise=1 td=6n
meas tran qr5 when v(q)=$&vmid rise=5 td=6n
let per = (tr9 - tr1)/8
let f_ratio = (ir9 - ir1)/(tr9 - tr1)
let fin_mhz = 8e-6/(ir9 - ir1)
let div_ratio = (tr9 - tr1)/(2*(qr5 - qr1))

* settled levels: OUT sampled halfway between its own crossings, never at an edge
let vhigh = v(vdd)[0]
let vlow = 0
let duty = 0
let k = 1
while k <= 8
  meas tran trk when v(out)=$&vmid rise=$&k td=6n
  meas tran tfk when v(out)=$&vmid fall=1 td=$&trk
  meas tran trn when v(out)=$&vmid rise=1 td=$&tfk
  let thigh = 0.5*(trk + tfk)
  let tlow = 0.5*(tfk + trn)
  meas tran vh find v(out) at=$&thigh
  meas tran vl find v(out) at=$&tlow
  if vh < vhigh
    let vhigh = vh
  end
  if vl > vlow
    let vlow = vl
  end
  let duty = duty + (tfk - trk)/(trn - trk)/8
  let k = k + 1
end
let swing = 100*(vhigh - vlow)/v(vdd)[0]
let duty_pct = 100*duty
echo "fin_mhz = $&fin_mhz"
echo "f_ratio = $&f_ratio"
echo "div_ratio = $&div_ratio"
echo "swing_pct = $&swing"
echo "duty_pct = $&duty_pct"
.endc
.end
