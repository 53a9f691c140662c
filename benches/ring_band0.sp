ring alone in band 0 at a fixed control current, on the 1.0 V rail
.param bits=0
.csparam tstop=60n
.include benches/ring_alone.inc
.end
