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

RESULTS_TABLE

## Using it

Two commands, from the project's root:

| command | what it does |
|---|---|
| `make` | runs the whole VCO at typical (function, then the tuning staircase of all four bands) and prints its tuning table in MHz |
| `make check` | runs the pytest tests, prints `signoff/pending`, then `signoff run` on every configuration in `signoff/`; this is what CI runs (`.ci/run`) |

The project needs `signoff`, the sign-off tool, on the PATH, with ngspice and the IHP SG13G2 kit
under `$PDK_ROOT`. `signoff run` ends in one verdict line, and only its last line `SIGNOFF PASS`
means signed off. Until every row is met, CI ends in `SIGNOFF OPEN`: everything that fails stands
in `signoff/pending`, a line each with its figure and reason. `.ci/run` installs make and a Python
venv with NumPy and pytest, and runs `make check`.

While designing, one bench at one corner is run as
`signoff sim signoff/hagvco.toml BENCH --corner tt --samples 0`. The block benches (`vtoi_dc`,
`reg_dc`, `ring_tune` and the others at the end of `signoff/hagvco.toml`) are run this way; no row
reads them. `make slowramp` runs the regulator alone on a 20 us supply ramp at every corner.

## Simulation time

ngspice runs the whole VCO at about RATE minutes per simulated microsecond on one thread (RATE_RUN).
Simulated time per corner:

| bench | simulated time |
|---|---|
| func | 0.33 us |
| tune | 4 x 0.91 us, one single-thread run a band side by side |
| supply | 6 x 0.31 us (bands 0 and 3 at three supplies) |
| settle | 2 x 0.62 us |
| startup | 2 us |
| startup_zero | 1 us, with EN low so the ring does not run |
| loopstep | 2 x 0.45 us |
| loops | .ac only |
| power (tt only) | 4 x 0.33 us to choose the band, then up to 6 x 0.33 us of search |
| pnoise (tt only) | the power search, then one .noise run |

Mismatch adds 8 runs of tune at tt. CI_TIME

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one block a file (`vtoi`, `ringreg`, `ring`, `lshift`) and the top `hagvco` |
| `benches/` | plain ngspice decks; `vco.inc` is the common bench around the top |
| `measure/` | the Python behind the command benches and the post-processing of the decks |
| `signoff/` | the configuration, the copy of the locked limits, and `pending` |
| `tests/` | pytest, self-made inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `docs/` | design notes and the review status |
| `doc/` | the design review |
