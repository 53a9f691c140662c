"""Tune bench: four bands, five control points each, one ngspice run a band side by side.

Prints each frequency, the coverage and overlap figures, and each band's linearity.
"""

import os
from pathlib import Path

from . import edges, lines, ngspice
from .spiceout import SimulationError, figures, read_table

CONTROL = (0.15, 0.225, 0.30, 0.375, 0.45)
BANDS = 4
EN_AT = 10e-9
EN_SETTLE = 200e-9    # the first point is measured from 200 ns after EN
SETTLE = 60e-9        # each later point settles 60 ns after its control step
MEASURE = 130e-9      # 16 whole periods down to 131 MHz: band 3 at 0.15 V is 149 MHz at ss_cold
FIRST_STEP = EN_SETTLE + MEASURE
DWELL = SETTLE + MEASURE
EDGE = 1e-9           # control steps, through the 1 kohm source


def schedule():
    """Start time of each control point."""
    return [EN_AT + FIRST_STEP + DWELL * (k - 1) if k else 0.0 for k in range(len(CONTROL))]


def staircase():
    """The control source: a PWL staircase over CONTROL."""
    starts = schedule()
    points = [f"0 {CONTROL[0]}"]
    for start, before, after in zip(starts[1:], CONTROL, CONTROL[1:]):
        points.append(f"{start:.4g} {before}")
        points.append(f"{start + EDGE:.4g} {after}")
    return f"vctl vctrl_src 0 pwl({' '.join(points)})"


def stop_time():
    return schedule()[-1] + DWELL


def band_frequencies(time, out, vsup):
    """The five settled frequencies of one band's run, in MHz."""
    rises = edges.crossings(time, out, 0.5 * vsup)
    starts = schedule()
    ends = starts[1:] + [stop_time()]
    found = []
    for k, (start, end) in enumerate(zip(starts, ends)):
        settle_from = EN_AT + EN_SETTLE - SETTLE if k == 0 else start
        window = edges.settled_window(rises, settle_from, end, settle=SETTLE)
        found.append(edges.frequency(window) / 1e6)
    return found


def figures_of(bands):
    """All tune figures from the table bands[b][k] in MHz."""
    result = {}
    for band, points in enumerate(bands):
        for k, value in enumerate(points):
            result[f"f_b{band}_v{k}_mhz"] = value
    result.update(lines.coverage(bands))
    for band, points in enumerate(bands):
        result[f"lin_b{band}_pct"] = lines.linearity_pct(CONTROL, points)
    return result


def table(bands):
    """The tuning table as text: a row a band, a column a control point, in MHz."""
    head = "band " + "".join(f"{volts:>9.3f} V" for volts in CONTROL)
    rows = [head] + [f"{band:>4} " + "".join(f"{value:>9.1f}  " for value in points)
                     for band, points in enumerate(bands)]
    return "\n".join(rows) + "\n"


def main():
    header, netlist, folder = ngspice.environment()
    vsup = float(os.environ["SIGNOFF_VDD"])
    body = Path("benches/tune.sp").read_text()
    decks = []
    for band in range(BANDS):
        params = f".param b0={band & 1} b1={band >> 1} ten={EN_AT} tstop={stop_time():.4g}"
        decks.append(ngspice.write_deck(folder / f"band{band}", f"hagvco tune, band {band}", header, netlist,
                                        [params, staircase()], body))
    ngspice.run(decks)
    bands = []
    for deck in decks:
        time, out = read_table(deck.parent / "tune.txt", 2).T
        bands.append(band_frequencies(time, out, vsup))
    (folder / "tune_table.txt").write_text(table(bands))
    figures(figures_of(bands))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        raise SystemExit(f"tune: {error}")
