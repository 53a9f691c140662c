known loop for the loop-gain probe: T = 1000 * 20k/25k / ((1 + s*1us) (1 + s*10ns))
.param vac=1 iac=0
ein n1 0 b 0 -1000
r1 n1 n2 1k
c1 n2 0 1n
e2 n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 10p
e3 n5 0 n4 0 1
ro n5 a 5k
rin b 0 20k
vprobe b a dc 0 ac {vac}
iprobe 0 a dc 0 ac {iac}
.control
set wr_singlescale
alterparam vac=1
alterparam iac=0
reset
ac dec 40 1k 1g
wrdata loop_v.txt v(a) v(b) i(vprobe)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1k 1g
wrdata loop_i.txt v(a) v(b) i(vprobe)
.endc
.end
