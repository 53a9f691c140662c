.subckt ringreg VDD VSS VREF VRING IBIAS
Xcore VDD VSS VREF VRING IBIAS OTAOUT OTAOUT ringreg_core
.ends

* The loop breaks between the OTA output (LOOPOUT) and the pass gate (LOOPIN). Every loop that runs
* through the OTA passes there, the self-bias one (VRING, R_B, tail) as well as the main one.
.subckt ringreg_core VDD VSS VREF VRING IBIAS LOOPOUT LOOPIN

* PASS DEVICE AND RAIL
* Miller compensation, not a zero on the decoupling: the ring draws through current-source
* starvers, so VRING is high-impedance at every load and its pole cannot be made dominant
* against the pass gate. The Miller capacitor makes the gate pole dominant and moves the rail
* pole to gm_pass/C_rail, lowest with EN low, where the bleeder alone sets gm_pass.
XMPASS VRING LOOPIN VDD VDD sg13_lv_pmos w=300u l=0.4u ng=30 ad=51p as=54.4p pd=310u ps=331u  ; 0.66 mA at 0.28 V drop, gate 0.5 V, ss -20 C; L for gds
XCMILLER LOOPIN VRING cap_cmim w=26u l=26u  ; 1 pF, crossover gm1/Cc near 12 MHz at tt
XCRAIL1 VRING VSS cap_cmim w=40u l=42u  ; 2 x 2.5 pF: handover ripple under 8 mV p-p; more costs EN-low margin
XCRAIL2 VRING VSS cap_cmim w=40u l=42u
XRBLEED VRING VSS VSS rppd w=0.5u l=38u  ; 20 kohm, 40 uA keeps gm_pass up with EN low

* OTA
* Sized at twice I_B: the ring's start on EN steps the rail load by up to 0.45 mA, and at 1 x I_B
* the pass gate slewed and the rail recovered with a 40 ns time constant, 0.5% low 200 ns after EN.
XM1 MIRROR VRING TAIL VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; Vgs 0.43 V at 10 uA keeps the tail low for output swing
XM2 LOOPOUT VREF TAIL VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM3 MIRROR MIRROR VDD VDD sg13_lv_pmos w=10u l=1u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u  ; Vsg equals the pass Vsg mid-load: equal pair Vds, flat line regulation
XM4 LOOPOUT MIRROR VDD VDD sg13_lv_pmos w=10u l=1u ng=2 ad=1.7p as=3.4p pd=10.68u ps=21.36u
XMTAIL TAIL BIAS VSS VSS sg13_lv_nmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  ; 2 x I_B, fingers as the bias diode

* BIAS
XRB VRING BIAS VSS rppd w=0.5u l=123u  ; I_B = (VRING - Vgs)/R_B, 10 uA into vtoi at 27 C
XMB BIAS BIAS VSS VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; weak inversion, least Vgs spread
XMIBIAS IBIAS BIAS VSS VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* START-UP
XSU1 REFERENCE VREF VSS VSS sg13_lv_nmos w=0.5u l=25u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; 1.2 uA from VREF, follows I_B over corners, not VDD
XSU2 REFERENCE REFERENCE VDD VDD sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSU3 SENSE REFERENCE VDD VDD sg13_lv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 1:4, release threshold about half of I_B
XSU4 SENSE BIAS VSS VSS sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  ; copy of I_B, same size as XMB
XSU5 SENSEB SENSE VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; two inverters hold START at 0 V: nA of injector leakage moved the rail
XSU6 SENSEB SENSE VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSU7 START SENSEB VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSU8 START SENSEB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSU9 VDD START BIAS VSS sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; feeds the bias diode until the copy passes the threshold
XSU10 LOOPIN START VSS VSS sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; opens the pass gate so the rail need not wait for the tail to slew Cc
.ends
