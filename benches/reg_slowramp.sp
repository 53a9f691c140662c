ringreg start-up on a slow supply: ramped from zero in 20 us
.param tramp=20u tstep=5n
.include benches/reg_startup.inc
.end
