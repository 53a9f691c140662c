* Bench around the whole VCO with a static band code. A deck may set, after this file, b0 and
* b1, and what vco_core.inc names.
.include benches/vco_core.inc
.param b0=0 b1=1

* BAND SOURCES
vb0 b0_src 0 pwl(0 {vsup0*b0} {tramp} {vsup*b0})
vb1 b1_src 0 pwl(0 {vsup0*b1} {tramp} {vsup*b1})
