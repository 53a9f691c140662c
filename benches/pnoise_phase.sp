* Stage noise along the waveform. The pnoise command puts the header and the cells ahead of it,
* and after it the band's parameters (b0 b1), the control source and a .control block that runs
* .noise at each point of the period with the two holds set to the waveform's values there.
* Stage 1's input (RO) and output (N1) are held by voltage sources; the noise current in the
* output's hold, sensed through 1 ohm, is the noise current into the node at that point.
* Stages 2 to 4 and the bias nodes are shorted for AC: the bias nodes' noise is the control
* path's FM term, and 1 F is needed to quiet the regulated rail.
.include benches/vco.inc
.param en0={vsup} cquiet=1

* STAGE 1 HELD
vhold1 xdut.xring.n1 0 0.5
vholdro xdut.ro 0 0.5
hsense1 stage1 0 vhold1 1

* AC SHORTS
cquiet2 xdut.xring.n2 0 {cquiet}
cquiet3 xdut.xring.n3 0 {cquiet}
cquiet4 xdut.xring.n4 0 {cquiet}
cquietn xdut.ictl 0 {cquiet}
cquietp xdut.xring.vbp xdut.vring {cquiet}
cquietr xdut.vring 0 {cquiet}

* INPUT REFERENCE OF .NOISE
vnoisein noisein 0 dc 0 ac 1
rnoisein noisein 0 1k
