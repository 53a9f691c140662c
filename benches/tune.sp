* Tune deck body. The tune command puts the header and the cells ahead of it, and after it the band's
* parameters (b0 b1 tstop) and the control staircase on vctrl_src. The ring starts running.
* The voltage on R_V stands for the starving current in the fit of the period's fixed part.
* At a corner, the runs of band 0 and band 3 also save stage 3's node, its PMOS starver's drain,
* the rail and that starver's vdss, and write them to starver.txt (measure/tune.py, with_probes).
.include benches/vco.inc
.include benches/running.inc

.tran 20p {tstop}

.control
save out xdut.xvtoi.xcore.sense
run
wrdata tune.txt v(out) v(xdut.xvtoi.xcore.sense)
.endc
