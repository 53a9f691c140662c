hagvco band plates: band 0 from EN and from a held start, band changes 1 to 0 and 0 to 3, control 0.30 V
* Three runs of the whole VCO at 0.30 V control:
*   en      band 0 from EN, as func starts
*   held    band 0 with EN high from the start, stage 1 and every lower plate held at VSS
*           through the operating point and released at trel
*   change  band 1 from EN, band 0 from tb0, band 3 from tb3; the band bits move with 50 ps
*           edges from their 50 ohm sources
* measure.post plates reads OUT's edges and the plates (doc/design-notes.md, ring: Band plates).
.include benches/vco_core.inc
.param held=0 en0={held*vsup}
vctl vctrl_src 0 0.30

* BAND SOURCES
* codes before tb0, from tb0, from tb3
.param b0a=0 b1a=0 b0b=0 b1b=0 b0c=0 b1c=0 tb0=10u tb3=20u
vb0 b0_src 0 pwl(0 {vsup*b0a} {tb0} {vsup*b0a} {tb0+50p} {vsup*b0b} {tb3} {vsup*b0b} {tb3+50p} {vsup*b0c})
vb1 b1_src 0 pwl(0 {vsup*b1a} {tb0} {vsup*b1a} {tb0+50p} {vsup*b1b} {tb3} {vsup*b1b} {tb3+50p} {vsup*b1c})

* HELD START
* stage 1's node and the ten plates on VSS until trel, open (1e15 ohm) otherwise
.param hold=0 trel=10n
vhold hold 0 pwl(0 {hold} {trel} {hold} {trel+50p} 0)
.model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e15
shn1 xdut.xring.n1 0 hold 0 swhold
shu1 xdut.xring.u1 0 hold 0 swhold
shu2 xdut.xring.u2 0 hold 0 swhold
shu3 xdut.xring.u3 0 hold 0 swhold
shu4 xdut.xring.u4 0 hold 0 swhold
shu5 xdut.xring.u5 0 hold 0 swhold
sht1 xdut.xring.t1 0 hold 0 swhold
sht2 xdut.xring.t2 0 hold 0 swhold
sht3 xdut.xring.t3 0 hold 0 swhold
sht4 xdut.xring.t4 0 hold 0 swhold
sht5 xdut.xring.t5 0 hold 0 swhold

.control
save out xdut.xring.u1 xdut.xring.u2 xdut.xring.u3 xdut.xring.u4 xdut.xring.u5
+ xdut.xring.t1 xdut.xring.t2 xdut.xring.t3 xdut.xring.t4 xdut.xring.t5
set wr_singlescale
* band 0 from EN
reset
tran 20p 420n
wrdata plates_en.txt v(out) v(xdut.xring.u1) v(xdut.xring.u2) v(xdut.xring.u3) v(xdut.xring.u4)
+ v(xdut.xring.u5) v(xdut.xring.t1) v(xdut.xring.t2) v(xdut.xring.t3) v(xdut.xring.t4) v(xdut.xring.t5)
* band 0, EN high, held start
alterparam held=1
alterparam hold=1
reset
tran 20p 420n
wrdata plates_held.txt v(out) v(xdut.xring.u1) v(xdut.xring.t1)
* band 1, then 0, then 3
alterparam held=0
alterparam hold=0
alterparam b0a=1
alterparam tb0=270n
alterparam tb3=520n
alterparam b0c=1
alterparam b1c=1
reset
tran 20p 740n
wrdata plates_change.txt v(out) v(xdut.xring.u1) v(xdut.xring.t1)
.endc
.end
