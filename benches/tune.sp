* Tune deck body. The tune command puts the header and the cells ahead of it, and after it the run's
* stop (tstop) and its sources: the control on vctrl_src and the band bits on b0_src and b1_src,
* each a PWL that steps between the run's points (measure/tune.py, run_lines). One run holds every
* band and control point. The ring starts running.
* The voltage on R_V stands for the starving current in the fit of the period's fixed part.
* At a corner the run also saves stage 3's node, its PMOS starver's drain, the rail and that
* starver's vdss, and writes them to starver.txt (measure/tune.py, with_probes).
.include benches/vco_core.inc
.include benches/running.inc

.tran 20p {tstop}

.control
save out xdut.xvtoi.xcore.sense
run
wrdata tune.txt v(out) v(xdut.xvtoi.xcore.sense)
.endc
