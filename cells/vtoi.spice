.subckt vtoi VDD VSS EN VCTRL IBIAS ICTL
Xcore VDD VSS EN VCTRL IBIAS ICTL LOOP LOOP vtoi_core
.ends

.subckt vtoi_core VDD VSS EN VCTRL IBIAS ICTL LOOPOUT LOOPIN

* ENABLE
* EN low stops the OTA tail, opens the gain device's source and lifts the mirror gates.
* The gain gate then rests on NBIAS, not on ground, so a restart needs no long slew.
XMIP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* BIAS
* weak inversion, so the tail copy keeps its Vdsat near 0.1 V
XMB0 IBIAS IBIAS VDD VDD sg13_lv_pmos w=40u l=0.5u ng=4 ad=13.6p as=13.6p pd=80.68u ps=80.68u
XMB1 NBIAS IBIAS VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u
* quarter of the gain device, undegenerated: NBIAS sits near its 20 uA point,
* below every operating point, because the OTA slews up while the mirror gate falls
XMB2 NBIAS NBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMB3 CASCODE NBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* narrow, long diode: cascode gate low enough for the degeneration and the mirror's Vdsat
* at 120 uA, ss_cold
XMB4 CASCODE CASCODE VDD VDD sg13_lv_pmos w=1u l=2.7u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* OTA
XMTS TAILSUPPLY ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMT TAIL IBIAS TAILSUPPLY VDD sg13_lv_pmos w=40u l=0.5u ng=4 ad=13.6p as=13.6p pd=80.68u ps=80.68u
* moderate inversion, bulks on the tail: Vsg clears the loads at 0.15 V and the tail at 0.45 V
XMP1 DIODE VCTRL TAIL TAIL sg13_lv_pmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XMP2 LOOPOUT SENSE TAIL TAIL sg13_lv_pmos w=20u l=1u ng=2 ad=6.8p as=6.8p pd=40.68u ps=40.68u
* DIODE near mid-range of LOOPOUT, for a small systematic offset
XMN1 DIODE DIODE VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN2 LOOPOUT DIODE VSS VSS sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* GAIN DEVICE
* 1.2 pF: crossover 13 to 19 MHz at typical
XCC LOOPIN VSS cap_cmim w=28u l=28u
XMPRE LOOPIN ENB NBIAS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* wide, so its gate stays under the OTA's ceiling at 0.15 V control
XMG MIRROR LOOPIN DEGEN VSS sg13_lv_nmos w=40u l=1u ng=8 ad=13.6p as=13.6p pd=80.68u ps=80.68u
* 1 kohm narrows the loop gain spread from 40 to 120 uA
XRS DEGEN FOOT VSS rppd w=1u l=3.8u
XMS FOOT EN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* MIRROR
* Vov 0.17 V at 120 uA; the cascodes at 0.1 V leave ICTL room up to 0.75 V at 1.08 V
* 0.8 kohm degeneration, about 0.1 V at 120 uA, lowers the mirror's noise and mismatch
XMU MIRROR EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRD0 VDD DEGEN0 VSS rppd w=2u l=6.2u
XMM0 MIRRORMID MIRROR DEGEN0 VDD sg13_lv_pmos w=60u l=0.5u ng=6 ad=20.4p as=20.4p pd=120.68u ps=120.68u
XMC0 MIRROR CASCODE MIRRORMID VDD sg13_lv_pmos w=80u l=0.4u ng=8 ad=27.2p as=27.2p pd=160.68u ps=160.68u
XRD1 VDD DEGEN1 VSS rppd w=2u l=6.2u
XMM1 SENSEMID MIRROR DEGEN1 VDD sg13_lv_pmos w=60u l=0.5u ng=6 ad=20.4p as=20.4p pd=120.68u ps=120.68u
XMC1 SENSE CASCODE SENSEMID VDD sg13_lv_pmos w=80u l=0.4u ng=8 ad=27.2p as=27.2p pd=160.68u ps=160.68u
XRD2 VDD DEGEN2 VSS rppd w=2u l=6.2u
XMM2 OUTMID MIRROR DEGEN2 VDD sg13_lv_pmos w=60u l=0.5u ng=6 ad=20.4p as=20.4p pd=120.68u ps=120.68u
XMC2 ICTL CASCODE OUTMID VDD sg13_lv_pmos w=80u l=0.4u ng=8 ad=27.2p as=27.2p pd=160.68u ps=160.68u

* SENSE RESISTOR
* 3.4 kohm: ICTL still reaches 120 uA at 0.45 V where rppd is 10% high (ss_cold, ss_hot)
XRV SENSE VSS VSS rppd w=2u l=26.1u
.ends
