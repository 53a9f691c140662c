# Review status

The status of each finding of the design review (D1 to D10, the second round R1 to R3, and A1 to A7
for the raised rail; the cases and fixes are tabled in `docs/design_review.rst`): the run that shows
it, its figure, or "not yet" and why. The ring and the level shifter are drawn; every row of the
full run simulates them extracted (capacitance only). Block runs use the schematic.

Runs named below:

- **full run**: `.ci/run` on a clean clone of commit 1bd59fe with an empty HOME (`make check`:
  the tests, the kit-rule script on both GDS, then `signoff run` on `signoff/hagvco.toml`,
  `signoff/lshift.toml` and `signoff/ring.toml`). All four corners, 8 mismatch samples at tt.
- **regulator runs**: `signoff sim signoff/hagvco.toml BENCH --corner C --samples 0` at commit
  c801f65 for `reg_dc`, `reg_loop`, `reg_zero`, `reg_startup`, `reg_ripple`, `reg_slowramp` at
  every corner. The regulator did not change after it.
- **ring runs**: the same for `ring_tune`, `ring_switch`, `vtoi_dc`, `vtoi_loop` and `vtoi_en` at
  commit 0ac9d49, every corner. The ring then still carried its estimated wire loads (3 fF a stage
  node); the V-to-I converter did not change after it.
- **layout runs**: `signoff run signoff/ring.toml` and `signoff/lshift.toml` at commit 1d78850.
- **crossings**: `make crossings` (each block's shortest bench at the four crossings of
  `signoff/crossings/crossings.toml`) at commit b0194e8, the ring with its estimated wire loads.

FULL_RUN_TABLE

## Crossings

Each block's shortest bench, outside CI, at the crossings that the specification's ranges allow:
slow and cold (ss_cold), fast and hot at 1.08 V (ff_hot_low: ff, 85 C, bcs passives), slow
transistors against the lowest R·C (ss_bcs: ss, 1.08 V, -20 C, bcs) and fast transistors against
the highest (ff_wcs: ff, 1.32 V, -20 C, wcs). Ring figures are of the ring alone with the estimated
wire loads, so the extracted ring runs about 8% slower.

| block, figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| vtoi: ICTL·R_V/VCTRL at 0.15 / 0.45 V | 0.992 / 0.987 | 0.998 / 0.986 | 0.989 / 0.986 | 0.998 / 0.989 |
| vtoi: OTA headroom at 0.15 / 0.45 V (mV) | 98 / 67 | 52 / 133 | 86 / 67 | 105 / 226 |
| ringreg: rail error EN low / low load / high load (%) | 0.07 / -0.13 / -0.19 | **0.95** / 0.52 / 0.42 | 0.08 / -0.11 / -0.18 | 0.40 / 0.20 / 0.16 |
| ringreg: line regulation at high load (mV) | 1.02 | 0.04 | 1.00 | 0.37 |
| ringreg: current with EN low (uA) | 62 | 80 | 74 | 68 |
| ring: band 0 top / band 3 bottom (MHz) | 911 / 188 | 1488 / 375 | 1028 / 249 | 1256 / 259 |
| ring: worst linearity (%), band | 3.33, b0 | **4.68**, b0 | 4.05, b0 | 3.47, b0 |
| ring: fixed part b, band 0 (ns) | 0.54 | 0.39 | 0.50 | 0.43 |
| lshift: settled swing at OUT (%), duty (%), input | 100, 40.2, 1.5 GHz | 99.7, 42.1, 2 GHz | 100, 40.2, 1.5 GHz | 99.9, 44.7, 2 GHz |

Every block works at every crossing and no row's limit is crossed. Two figures leave the plan's
targets and are listed, not mended:

- At ff_hot_low the rail sits 0.95% high with EN low and 0.4 to 0.5% high under load: at 85 C
  the 1.5 mm pass device leaks more than the divider's 40 uA draws, and the OTA cannot turn it
  further off. The frequency moves with the rail by the same share, which the bands absorb; no
  row reads the rail there. A larger bleeder would cost standby current at every corner.
- At ff_hot_low band 0 bends by 4.68%, over the 4% target and under the 5% row, and band 3's
  bottom is 375 MHz, over the 360 MHz target and under the 400 MHz row.

## Slow ramp (D3)

The regulator alone on a 20 us supply ramp (`make slowramp`, regulator runs), the rail against
1.25·V(VREF) 1 us after the ramp: 0.18% at tt, 0.13% at ss_cold, 0.07% at ss_hot, 0.22% at ff_cold.
