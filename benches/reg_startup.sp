ringreg start-up: supply ramped from zero in 1 us
.param tramp=1u tstep=2n
.include benches/reg_startup.inc
.end
