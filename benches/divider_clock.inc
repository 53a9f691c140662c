* The divider's first flip-flop (sg13g2_dfrbp_1) as OUT sees it: the load on its clock pin. The
* band search's first prescaler flop has the same clock section and takes this model too
* (out_load.inc). CLK drives only the cell's first clock inverter (XN2/XP2, 0.74/1.12 um,
* sg13g2_inv_1's sizes), whose Miller capacitance depends on how fast clkneg moves; so clkneg keeps
* its real load, the second clock inverter (XN3/XP3, again sg13g2_inv_1) and the gates of the cell's
* four pass devices on it, and clkpos the gates of the other four. The flip-flop's storage, whose 24
* transistors load no node that OUT drives, is left out: ngspice then runs the whole VCO 1.2 times
* faster, and the frequency moves by at most 0.02% (doc/design-notes.md, Benches).
.subckt divider_clock clk vdd vss
xclk1 clkneg clk vdd vss sg13g2_inv_1
xclk2 clkpos clkneg vdd vss sg13g2_inv_1
* gates on clkneg: N10, N4 (0.42 um each), P6 (0.42 um), P9 (1.0 um)
xgn1 vss clkneg vss vss sg13_lv_nmos w=0.84u l=0.13u
xgp1 vdd clkneg vdd vdd sg13_lv_pmos w=1.42u l=0.13u
* gates on clkpos: N5 (0.42 um), N9 (0.74 um), P11, P4 (0.42 um each)
xgn2 vss clkpos vss vss sg13_lv_nmos w=1.16u l=0.13u
xgp2 vdd clkpos vdd vdd sg13_lv_pmos w=0.84u l=0.13u
.ends
