* Bench around the whole VCO, its band pins driven from b0_src and b1_src through 50 ohm. A deck
* may set, after this file, vsup, ten (EN's rise; en0 is EN before it), for a supply ramp vsup0
* and tramp, and for a reference step dref at tref; it drives vctrl_src, which reaches VCTRL
* through 1 kohm, and the band sources on b0_src and b1_src (vco.inc holds them static).
.param vsup={vdd} ten=20n ten_edge=50p vsup0={vsup} tramp=1n dref=0 tref=1 en0=0

* SUPPLIES
vdd vdd 0 pwl(0 {vsup0} {tramp} {vsup})
vddd vddd 0 pwl(0 {vsup0} {tramp} {vsup})

* INPUTS
vref vref_src 0 pwl(0 0.8 {tref} 0.8 {tref+50p} {0.8+dref})
rref vref_src vref 1k
rctl vctrl_src vctrl 1k
ven en_src 0 pulse({en0} {vsup} {ten} {ten_edge} 50p 10 20)
ren en_src en 50
rb0 b0_src b0 50
rb1 b1_src b1 50

* VCO
xdut vdd 0 en vref vctrl b1 b0 out hagvco

* OUT'S LOAD
* The wire to the divider's first flip-flop and the band search's prescaler, and both clock pins,
* on their own supply (out_load.inc).
xout out div_clk vddd 0 out_load
xdiv div_clk vddd 0 divider_clock
.include benches/out_load.inc

.include cells/hagvco.spice
