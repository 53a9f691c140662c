# hagvco

hagvco is a ratiometric ring VCO on IHP SG13G2 for the LO PLL of a sub-GHz radio. It is meant to
tune 400 to 800 MHz in four bands within 2 mW, on a tuning curve that is straight and ignores the
supply. The frequency follows f = I/(N·C·V) with each term set on purpose: I = Vctrl/R_V from a
V-to-I converter, V a ring rail regulated to a 0.8 V reference, C the kit's MIM capacitors, and
N = 5 starved stages. The frequency then tracks R·C, and a 2-bit band bank absorbs its spread.

```
          VREF 0.8 V                          VCTRL 0.15..0.45 V
             |                                     |
    +--------v--------+   IBIAS 10 uA     +--------v--------+
    |  ringreg        |------------------>|  vtoi           |<-- EN
    |  NMOS-input OTA |                   |  PMOS-input OTA |
    |  PMOS pass, MIM |                   |  NMOS gain dev, |
    |  start-up       |                   |  cascoded mirror|
    |  (on with VDD)  |                   |  rppd R_V       |
    +--------+--------+                   +--------+--------+
             | VRING 0.8 V                         | ICTL = Vctrl/R_V
    +--------v-------------------------------------v--------+
    |  ring: VBN/VBP bias, 5 current-starved inverters,     |<-- B1 B0
    |  per stage C0 + B0·Cu + B1·2Cu (MIM, NMOS switches)    |
    +---------------------------+---------------------------+
                                | RO (0..0.8 V)
                       +--------v--------+
                  EN-->|  lshift         |--> OUT (1.2 V CMOS, to the divider)
                       +-----------------+
```

## Results

Every figure below is from the schematic (no layout is drawn yet), from the whole
`signoff run signoff/hagvco.toml` of commit 9bd5630: tt is 1.2 V and 27 C; ss_cold, ss_hot and
ff_cold are the lock's corners. Mismatch is 8 samples at tt. Rows not met stand in
`signoff/pending`.

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| function_tt: frequency at 0.30 V, band 2 (MHz) | 400 to 800 | 403.3 | | | | met |
| function: swing at the divider input (% of VDD) | at least 90 | 107.9 | 115.9 | 110.6 | 106.5 | met |
| coverage_low: lowest frequency (MHz) | at most 400 | 231.5 | 149.4 | 181.4 | 301.4 | met |
| coverage_high: highest frequency (MHz) | at least 800 | 712.8 | 498.3 | 549.9 | 920.8 | **missed** |
| overlap_01 / 12 / 23 (%) | at least 10 | 60.4 / 68.8 / 77.3 | 62.2 / 70.2 / 78.3 | 51.6 / 62.5 / 73.0 | 66.5 / 73.1 / 80.2 | met |
| linearity_b0 / b1 / b2 / b3 (%) | at most 5 | 7.79 / 7.31 / 6.93 / 6.66 | 8.04 / 7.53 / 7.17 / 6.93 | 8.56 / 8.25 / 8.00 / 7.82 | 6.77 / 6.30 / 5.92 / 5.64 | **missed** |
| model: model against transistors (%) | at most 3 | | | | | not built |
| mm_coverage_low / high (MHz), worst sample | 400 / 800 | 233.9 / 704.0 | | | | high **missed** |
| mm_overlap_01 / 12 / 23 (%), worst sample | at least 10 | 59.8 / 68.3 / 77.0 | | | | met |
| mm_linearity_b1 / b2 (%), worst sample | at most 5 | 7.43 / 7.04 | | | | **missed** |
| supply_b0 / b3: frequency over 1.08 to 1.32 V (%) | at most 1 | 0.083 / 0.024 | 0.114 / 0.060 | 0.026 / 0.055 | 0.113 / 0.047 | met |
| pm_vtoi_low / high (deg) | at least 50 | 73.9 / 70.2 | 75.5 / 72.0 | 78.7 / 75.1 | 67.5 / 63.9 | met |
| pm_reg_low / high (deg) | at least 50 | 74.6 / 78.2 | 76.2 / 79.6 | 76.8 / 80.3 | 72.3 / 76.2 | met |
| settle_low / high: error 200 ns after EN (%) | at most 1 | 0.002 / 0.109 | 0.001 / 0.105 | 0.003 / 0.167 | 0.000 / 0.093 | met |
| startup: rail 1 us after the ramp (%) | at most 2 | 0.27 | 0.21 | 0.43 | 0.20 | met |
| power at 800 MHz (mW) | at most 2 | | | | | no figure: no band reaches 800 MHz |
| phase_noise at 1 MHz (dBc/Hz), stretch | at most -90 | | | | | no figure: measured at the power point |
| duty at the divider input (%), stretch | 47 to 53 | 48.2 | 47.9 | 47.4 | 48.9 | met |
| logic_* (band search, its flow) | | | | | | not built |

The project's own rows, from the same run:

| row | limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| startup_zero: rail 1 us after release from the zero-current state (%) | at most 2 | 0.70 | 0.54 | 1.00 | 0.57 |
| reg_overshoot_low / high: rail after a 5 mV VREF step (%), stretch | at most 20 | 0.017 / 0.053 | 0.032 / 0.023 | 0.027 / 0.074 | 0.011 / 0.004 |

Tuning table at tt (MHz, same run):

```
band     0.150 V    0.225 V    0.300 V    0.375 V    0.450 V
   0     431.8      536.0      613.8      670.7      712.8
   1     337.0      424.0      490.2      539.6      576.6
   2     272.8      346.3      403.2      446.4      478.9
   3     231.5      295.7      345.8      384.3      413.5
```

The bands sit too low and bend: about 0.93 ns of each period at tt is the inverters' own
on-resistance and node load, which the starving current does not set (`docs/design-notes.md`).
Standby current with EN low is 98 uA at tt (the regulator and its bleeder stay on).

## Using it

Two commands, from the project's root:

| command | what it does |
|---|---|
| `make` | runs the whole VCO at typical (function, then the tuning staircase of all four bands) and prints its tuning table in MHz |
| `make check` | runs the pytest tests, prints `signoff/pending`, then `signoff run` on every configuration in `signoff/`; this is what CI runs (`.ci/run`) |

The project needs `signoff`, the sign-off tool, on the PATH, with ngspice and the IHP SG13G2 kit
under `$PDK_ROOT`. `signoff run` ends in one verdict line, and only its last line `SIGNOFF PASS`
means signed off. Until every row is met, CI ends in `SIGNOFF OPEN`: everything that fails stands
in `signoff/pending`, a line each with its figure and reason. On first use `make` builds a Python
venv in `build/venv` with NumPy and pytest; `.ci/run` installs make and python3-venv and runs
`make check`.

While designing, one bench at one corner is run as
`signoff sim signoff/hagvco.toml BENCH --corner tt --samples 0`. The block benches (`vtoi_dc`,
`reg_dc`, `ring_tune` and the others at the end of `signoff/hagvco.toml`) are run this way; no row
reads them. `make slowramp` runs the regulator alone on a 20 us supply ramp at every corner.

## Simulation time

ngspice runs the whole VCO at about 2.3 minutes per simulated microsecond on one thread with the
machine otherwise idle (`signoff sim signoff/hagvco.toml func --corner tt --samples 0`, 0.33 us in
46 s at commit 9bd5630). Inside the whole signoff run some twenty single-thread runs share eight
cores, and the same bench took 154 s there (7.8 minutes per microsecond). Simulated time per corner:

| bench | simulated time |
|---|---|
| func | 0.33 us |
| tune | 4 x 1.05 us, one single-thread run a band side by side |
| supply | 6 x 0.35 us (bands 0 and 3 at three supplies) |
| settle | 2 x 0.62 us |
| startup | 2 us |
| startup_zero | 1 us, with EN low so the ring does not run |
| loopstep | 2 x 0.45 us |
| loops | .ac only |
| power (tt only) | 4 x 0.33 us to choose the band, then up to 6 x 0.33 us of search |
| pnoise (tt only) | the power search, then one .noise run |

Mismatch adds 8 runs of tune at tt. The spec check of the whole signoff run took 32 minutes on
eight cores (1940 s, commit 9bd5630); `.ci/run` prints its own total at the end.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one block a file (`vtoi`, `ringreg`, `ring`, `lshift`) and the top `hagvco` |
| `benches/` | plain ngspice decks; `vco.inc` is the common bench around the top |
| `measure/` | the Python behind the command benches and the post-processing of the decks |
| `signoff/` | the configuration, the copy of the locked limits, and `pending` |
| `tests/` | pytest, self-made inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `docs/` | design notes, the design review and its status |
