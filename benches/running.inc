* Running start, included after vco.inc. EN is high through the operating point and the ring's
* stage nodes are held there at alternate levels, stage 1 against its input, so the ring leaves
* t = 0 oscillating while the control path, the bias lines and the rail start at their operating
* point. From EN the VCO needs about 180 ns to come within 0.05% of its final frequency (band 3
* at 0.15 V, tt); from here it needs at most 62 ns at tt and ss_cold and about 90 ns at ss_hot
* (bands 0 and 3 at the control's ends and at 0.30 V). A deck that sweeps vsup sets en0 with it.
.param en0={vsup}
.ic v(xdut.xring.n1)=1.0 v(xdut.xring.n2)=0 v(xdut.xring.n3)=1.0 v(xdut.xring.n4)=0 v(xdut.ro)=1.0
