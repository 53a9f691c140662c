.subckt lshift VDD VRING VSS EN RO OUT
* OUT is RO's complement. The latch's slow edge (a 1 um PMOS pulling X up) follows RO's fall through
* one squarer stage, its fast edge (MLN1 pulling X down) RO's rise through two: the extra stage
* stands against the slow pull-up, and the duty then moves by 0.2 points over the corners
* (doc/design-notes.md, Level shifter: duty on the real load).

* SQUARER ON VRING
* small input pair: its copy loads the other four ring stages
XMSQP A RO VRING VRING sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSQN A RO VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 2:1 as the input pair; drives MLN1's 4 um gate and A's wire
XMCP AB A VRING VRING sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMCN AB A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* LEVEL SHIFTER
* input pair 4:1 to the latch, so 1.0 V gates overpower it at ss_cold; MLN1 on AB and MLN2 on A
* put the extra squarer stage in front of the fast edge
XMLN1 X AB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMLN2 Y A VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMLP1 X Y VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLP2 Y X VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ENABLE GATE
* strong pull-down: G falls, and OUT rises, early on the slow rise of X
XMGN1 G X M VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMGN2 M EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pull-up on X sets the duty: 1 um gave 51.0 to 51.7% and 1.5 um 49.5 to 49.7% drawn, 2 um 48.3 to
* 48.9% on the schematic (the level shifter alone on RO replayed from the whole VCO, four corners)
XMGP1 G X VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* holds G high while EN is low, so OUT stays low; off in use
XMGP2 G EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* OUTPUT DRIVER
* 2:1 for even edges into OUT's load, 24 fF of wire and two clock pins (benches/out_load.inc):
* 20-80% in 47 / 50 ps at tt, 76 / 80 ps at ss_hot, 30 / 33 ps at ff_cold (rise / fall)
XMOP OUT G VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMON OUT G VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends lshift
