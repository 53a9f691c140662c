* Phase-noise deck body: the control path's noise and the stage node's capacitance. The pnoise
* command puts the header and the cells ahead of it, and after it the band's parameters (b0 b1),
* vctl and the control source.
* At DC the ring rests with every stage at mid-transition. For .noise each stage node is shorted
* to ground by a large capacitor, which opens the ring for the analysis and leaves the DC point
* alone. The stage's own noise is measured along the waveform by benches/pnoise_phase.sp, from the
* mid-transition point echoed here.
.include benches/vco.inc
.param en0={vsup} cshort=1u cself=1u iac=0

* AC SHORTS ON THE STAGE NODES
cshort1 xdut.xring.n1 0 {cself}
cshort2 xdut.xring.n2 0 {cshort}
cshort3 xdut.xring.n3 0 {cshort}
cshort4 xdut.xring.n4 0 {cshort}
cshort5 xdut.ro 0 {cshort}
iinject 0 xdut.xring.n1 dc 0 ac {iac}

* INPUT REFERENCE OF .NOISE
* ngspice needs an input source with an AC value; this one touches nothing, so the output noise
* is the circuit's own and the later .ac sees only iinject
vnoisein noisein 0 dc 0 ac 1
rnoisein noisein 0 1k

.control
* bias nodes at two controls: their slope gives gm/I of the bias devices
* Each op makes a new plot, so what a later step needs is kept in variables, not vectors.
op
let vbn = v(xdut.ictl)
let vbp = v(xdut.vring) - v(xdut.xring.vbp)
let vring = v(xdut.vring)
let vctl = v(vctrl_src)
let vctl_up = 1.02 * vctl
echo "vbn = $&vbn"
echo "vbp = $&vbp"
echo "vring = $&vring"
echo "vctl = $&vctl"
echo "vctl_up = $&vctl_up"
let node_mid = v(xdut.xring.n1)
let in_mid = v(xdut.ro)
echo "node_mid = $&node_mid"
echo "in_mid = $&in_mid"
set control = "$&vctl"
set control_up = "$&vctl_up"
alterparam vctl = $control_up
reset
op
let vbn_up = v(xdut.ictl)
let vbp_up = v(xdut.vring) - v(xdut.xring.vbp)
echo "vbn_up = $&vbn_up"
echo "vbp_up = $&vbp_up"
alterparam vctl = $control
reset

* noise densities around 1 MHz
* Each noise run leaves its spectrum in the plot before the current one.
noise v(xdut.ictl) vnoisein dec 10 500k 2meg
setplot previous
wrdata noise_vbn.txt onoise_spectrum
noise v(xdut.vring, xdut.xring.vbp) vnoisein dec 10 500k 2meg
setplot previous
wrdata noise_vbp.txt onoise_spectrum
noise v(xdut.vring) vnoisein dec 10 500k 2meg
setplot previous
wrdata noise_vring.txt onoise_spectrum

* stage node capacitance, with its neighbours shorted
alterparam cself = 1e-18
alterparam iac = 1
reset
ac lin 1 100meg 100meg
let node_re = re(v(xdut.xring.n1))
let node_im = im(v(xdut.xring.n1))
echo "node_re = $&node_re"
echo "node_im = $&node_im"
.endc
