* Search deck body. The search command puts the header and the cells ahead of it, and after it
* tstop. The design search.vvp and the logic's stimulus (the 40 MHz reference, reset and start),
* both written by the command, sit in the run's folder. The VCO leaves t = 0 running (EN high
* through the operating point, stage nodes held), in band 0 as the logic's reset holds the pins.
.include benches/vco_core.inc
.include benches/running.inc
.param tstop=4u

* CONTROL, HELD AT MID-RANGE
vctl vctrl_src 0 0.30

* REFERENCE, RESET AND START
* Digital events: as 50 ps analog edges into bridges, their breakpoints met an OUT edge at ss_cold
* and stopped the run.
astim [clk_d rst_d start_d] stimulus
.model stimulus d_source input_file="stimulus.txt"

* INTO THE LOGIC
* Both thresholds at mid-rail: between them the bridge would hand the prescaler an unknown.
aad [out] [out_d] to_logic
.model to_logic adc_bridge in_low={vsup/2} in_high={vsup/2} rise_delay=1p fall_delay=1p

* BAND SEARCH
asearch [clk_d rst_d start_d out_d] [b1_d b0_d hold_d done_d window_d late_d] search
.model search d_cosim simulation="ivlng" sim_args=["search.vvp"] delay=1p

* OUT OF THE LOGIC
* The band pins through the bench's 50 ohm, with its 50 ps edges.
apins [b1_d b0_d] [b1_src b0_src] to_pins
.model to_pins dac_bridge out_low=0 out_high={vsup} t_rise=50p t_fall=50p
aflags [hold_d done_d window_d late_d] [hold done window late] to_flags
.model to_flags dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p

* With logic in the circuit ngspice cuts trtol from 7 to 1, which ran the VCO 1.8 times slower
* and moved its frequency by 0.07% against the tune bench's; xtrtol keeps the tune bench's 7.
.options xtrtol=7
.tran 20p {tstop}

.control
save out b1 b0 hold done window late
stop when v(late) > 0.5
run
wrdata search.txt v(out) v(b1) v(b0) v(hold) v(done) v(window)
.endc
