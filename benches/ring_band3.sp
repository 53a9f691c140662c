ring alone in band 3 at a fixed control current, on the 1.0 V rail
.param bits=1
.csparam tstop=80n
.include benches/ring_alone.inc
.end
