* OUT as in use: the wire from the level shifter to the divider's first flip-flop and to the band
* search's first prescaler flip-flop, with the prescaler flop's clock pin at the wire's far end. The
* divider's clock pin hangs on `div`, where a bench puts either its clock-pin model or the whole
* flip-flop. Both clock pins sit on vddd, the bench's digital supply; the wire is the IP's load.
*
* PRESCALER PIN. The stock flow maps the prescaler's first flop onto sg13g2_dfrbpq_1 in synthesis
* and its resizer makes it sg13g2_dfrbpq_2 in the routed design (flow/config.mk, 6_final.v). Its
* clock section is device for device that of sg13g2_dfrbp_1 (the kit's cell netlists: XN2/XP2 and
* XN3/XP3 as inverters, N10, N4, P6, P9 on clkneg, N5, N9, P11, P4 on clkpos), so
* divider_clock.inc models both pins.
*
* FLOORPLAN. The level shifter sits at the ring's edge (ring 153 x 93.5 um, shifter 21 x 24 um);
* the divider's first flop abuts the shifter's OUT port, 15 um of wire. The band search (a 245 um
* square in the flow's floorplan) sits beside the VCO across a 20 um channel, its vco_clk pin on the
* facing edge up to 100 um along it from the shifter: 120 um of wire to the pin. Inside the block
* the flow routes the pin to the flop over 33 um of Metal2.
*
* METAL. Top-level wire on Metal3, 0.2 um wide. The kit's extraction rules
* (libs.tech/magic/ihp-sg13g2-extract.tech) give 0.065 fF/um for such a line alone over substrate
* (area 12.0 aF/um2, fringe 31.4 aF/um an edge) and 0.21 fF/um between full Metal2 and Metal4
* planes (area 67.2 aF/um2 each side, fringe 49.5 and 40.0 aF/um an edge); taken at 0.15 fF/um.
* Resistance 0.088 ohm/sq (libs.tech/parasitics/itf/sg13g2_typ.itf), 0.44 ohm/um, and 9 ohm a via.
* The in-block piece is the flow's own extraction of the routed net (6_final.spef): 3.26 fF, 35 ohm.
* Capacitance in the kit's cparasitic, so it moves +-10% with the cap corner.
*
* SUM. 23.6 fF of wire beside the two clock pins. The far pin's edges lag OUT's by 1.2 to 1.3 ps
* (the level shifter alone on RO replayed from func, four corners), against 20-80% edges of 30 ps
* and more: the resistors change no edge and cost no more than a lumped wire (doc/design-notes.md,
* Benches).
.subckt out_load out div vddd vss
* divider branch: 15 um, 2.25 fF, 7 ohm and two vias
xcd1 out vss cparasitic c=1.1f
rd out div 25
xcd2 div vss cparasitic c=1.1f
* band search branch, between blocks: 120 um, 18 fF, 53 ohm and two vias
xcp1 out vss cparasitic c=9f
rp out pin 71
xcp2 pin vss cparasitic c=9f
* inside the band search, as the flow extracts it
xcb1 pin vss cparasitic c=1.63f
rb pin pre 35
xcb2 pre vss cparasitic c=1.63f
* the prescaler's first flop's clock pin
xpre pre vddd vss divider_clock
.ends
.include benches/divider_clock.inc
