.subckt ringreg VDD VSS VREF VRING IBIAS
Xcore VDD VSS VREF VRING IBIAS OTAOUT OTAOUT ringreg_core
.ends

* The loop breaks between the OTA output (LOOPOUT) and the pass gate (LOOPIN). Every loop that runs
* through the OTA passes there: the self-bias one (VRING, R_B, tail) and the adaptive tail as well
* as the main one.
.subckt ringreg_core VDD VSS VREF VRING IBIAS LOOPOUT LOOPIN

* PASS DEVICE AND RAIL
* At 80 mV across it the pass device is at the edge of triode, so its gain gm/gds is only about
* 4 at full load and 85 C. Minimum length gives the least gate capacitance for the current
* (0.4 pF here, 1.2 pF at 0.2 um), which keeps the gate pole high and lets the Miller capacitor
* pull the gate along with a rail droop.
XMPASS VRING LOOPIN VDD VDD sg13_lv_pmos w=1500u l=0.13u ng=300 ad=255p as=256.7p pd=1602u ps=1612.68u  ; 1 mA at 80 mV with the gate above 0.5 V at ss_cold; wider buys line regulation
XCMILLER LOOPIN VRING cap_cmim w=18u l=18u  ; 0.5 pF: 60 degrees or more with EN low at every corner
XCRAIL1 VRING VSS cap_cmim w=40u l=42u  ; 2 x 2.5 pF: ripple 9.5 mV p-p at 0.9 mA (16 at 2.7 pF); 7.5 pF costs 6 degrees with EN low
XCRAIL2 VRING VSS cap_cmim w=40u l=42u

* DIVIDER
* VRING = 1.25 VREF: the tap sits 4 of 5 equal units above VSS. 25 kohm, also the bleeder
XRD1 VRING TAP VSS rppd w=1u l=19u
XRD2 TAP DIV2 VSS rppd w=1u l=19u
XRD3 DIV2 DIV3 VSS rppd w=1u l=19u
XRD4 DIV3 DIV4 VSS rppd w=1u l=19u
XRD5 DIV4 VSS VSS rppd w=1u l=19u

* OTA
XM1 MIRROR TAP TAIL VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; moderate inversion keeps the tail 0.28 V under the pass gate at full load, ss_cold
XM2 LOOPOUT VREF TAIL VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM3 MIRROR MIRROR VDD VDD sg13_lv_pmos w=40u l=1u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u  ; Vsg between the pass Vsg with EN low and at full load: least offset
XM4 LOOPOUT MIRROR VDD VDD sg13_lv_pmos w=40u l=1u ng=8 ad=6.8p as=8.5p pd=42.72u ps=53.4u
XMTAIL TAIL BIAS VSS VSS sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u  ; 1 x I_B, sets the crossover with EN low

* ADAPTIVE TAIL
* A 1/300 replica of the pass device adds 4 x its current to the tail: 26 to 30 uA at full load,
* 2 to 3 uA with EN low. The loaded loop gets the crossover and slew it needs when the ring starts,
* while the standby current and the margin with EN low stay near those of 1 x I_B.
XMREP ADAPT LOOPIN VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; pass length, so it tracks over corners
XMAD ADAPT ADAPT VSS VSS sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; 1:4 into the tail
XMAT TAIL ADAPT VSS VSS sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u

* BIAS
XRB VRING BIAS VSS rppd w=0.5u l=136u  ; 70 kohm: I_B = (VRING - Vgs)/R_B is 10.1 uA at tt and least at ss_cold, 8.4 uA, still 1.7 x the release threshold
XMB BIAS BIAS VSS VSS sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u  ; weak inversion, least Vgs spread
XMIBIAS IBIAS BIAS VSS VSS sg13_lv_nmos w=6.5u l=1u ng=2 ad=1.105p as=2.21p pd=7.18u ps=14.36u  ; 0.8 x the diode: its drain sits 0.6 V higher

* START-UP
XSU1 REFERENCE VREF VSS VSS sg13_lv_nmos w=0.5u l=25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; 1.3 uA from VREF, follows I_B over corners, not VDD
XSU2 REFERENCE REFERENCE VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSU3 SENSE REFERENCE VDD VDD sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 1:4, release at 5.1 uA at tt, half the nominal I_B
XSU4 SENSE BIAS VSS VSS sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u  ; copy of I_B, same as XMB
XSU5 SENSEB SENSE VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; two inverters hold START at 0 V: nA of injector leakage moved the rail
XSU6 SENSEB SENSE VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSU7 START SENSEB VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSU8 START SENSEB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSU9 VDD START BIAS VSS sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; feeds the bias diode until the copy passes the threshold
XSU10 LOOPIN START VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; opens the pass gate so the rail need not wait for the tail to slew Cc
.ends
