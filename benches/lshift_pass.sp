level shifter at the band 0 top and at 800 MHz, on the 1.0 V ring rail
.param fin=2g tedge=120p
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VRG vring 0 1.0
VEN en_src 0 PWL(0 0 10n 0 10.05n {vdd})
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
tran 2p 40n 0 2p
meas tran outoff max v(out) from=2n to=10n
echo "out_en_low_max_v = $&outoff"
let vmid = 0.5*v(vdd)[0]
meas tran tr1 when v(out)=$&vmid rise=1 td=20n
meas tran tr17 when v(out)=$&vmid rise=17 td=20n
meas tran tf1 when v(out)=$&vmid fall=1 td=$&tr1
meas tran tf16 when v(out)=$&vmid fall=16 td=$&tr1
let per = (tr17 - tr1)/16
let f = 1e-6/per
let duty = 100*((tf1 - tr1) + (tf16 - tr1 - 15*per))/(2*per)
echo "f_2g_mhz = $&f"
echo "duty_2g_pct = $&duty"
alterparam fin = 800meg
alterparam tedge = 250p
reset
tran 2p 45n 0 2p
let vmid = 0.5*v(vdd)[0]
meas tran tr1 when v(out)=$&vmid rise=1 td=20n
meas tran tr17 when v(out)=$&vmid rise=17 td=20n
meas tran tf1 when v(out)=$&vmid fall=1 td=$&tr1
let per = (tr17 - tr1)/16
let f = 1e-6/per
let duty = 100*(tf1 - tr1)/per
meas tran idd avg i(VDD) from=$&tr1 to=$&tr17
let idd_ua = -idd*1e6
meas tran iring avg i(VRG) from=$&tr1 to=$&tr17
let iring_ua = -iring*1e6
echo "f_800m_mhz = $&f"
echo "duty_800m_pct = $&duty"
echo "idd_800m_ua = $&idd_ua"
echo "ivring_800m_ua = $&iring_ua"
.endc
.end
