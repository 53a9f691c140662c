"""Tune bench: four bands, five control points each, one ngspice run a band side by side.

Prints each frequency, the coverage and overlap figures, each band's linearity, and each band's
fixed part of the period from the fit 1/f = a/I + b. At a corner it also characterises vtoi and the
ring alone, writes the real-number model's file from them, and prints the model's error against
the twenty points.
"""

import os
import re
from pathlib import Path

import numpy as np

from . import edges, lines, model, ngspice
from .spiceout import SimulationError, figures, read_table

CONTROL = (0.15, 0.225, 0.30, 0.375, 0.45)
BANDS = 4
EN_AT = 10e-9
EN_SETTLE = 200e-9    # the first point is measured from 200 ns after EN
STEP_SETTLE = 80e-9   # each later point settles at least 80 ns after its control step
CHAR_SETTLE = 30e-9   # the ring alone on its ideal sources settles faster
PERIODS = 8           # periods averaged for one point
EDGE = 1e-9           # control steps, through the 1 kohm source

# Slowest frequency, at 0.15 V, that each band's windows must hold (MHz): 0.8 times the slowest
# corner's (ss_cold) on the schematic, room for the extracted ring. Each window is sized to its
# band's floor, so a corner or sample below it makes the bench fail, never read short.
FLOOR_MHZ = (358.0, 246.0, 186.0, 150.0)


def dwell(band, settle=STEP_SETTLE):
    """Length of one control point of a band: its settling, then PERIODS periods and one spare."""
    period = 1e-6 / FLOOR_MHZ[band]
    return max(settle, edges.SETTLE_PERIODS * period) + (PERIODS + 1) * period


def schedule(band, count=len(CONTROL)):
    """Start time of each of count control points of a band: the first from zero, the later ones
    at their steps."""
    step = dwell(band)
    first = EN_AT + EN_SETTLE - STEP_SETTLE + step
    return [first + step * (k - 1) if k else 0.0 for k in range(count)]


def staircase(band, control=CONTROL):
    """The control source: a PWL staircase over the control points."""
    starts = schedule(band, len(control))
    points = [f"0 {control[0]}"]
    for start, before, after in zip(starts[1:], control, control[1:]):
        points.append(f"{start:.4g} {before}")
        points.append(f"{start + EDGE:.4g} {after}")
    return f"vctl vctrl_src 0 pwl({' '.join(points)})"


def stop_time(band, count=len(CONTROL)):
    """End of a band's run of count control points: the first point's end, then a dwell a point."""
    return EN_AT + EN_SETTLE - STEP_SETTLE + dwell(band) * count


def windows(time, out, vsup, band, count=len(CONTROL)):
    """The settled window of edges of each of count control points of one band's run."""
    rises = edges.crossings(time, out, 0.5 * vsup)
    starts = schedule(band, count)
    ends = starts[1:] + [stop_time(band, count)]
    found = []
    for k, (start, end) in enumerate(zip(starts, ends)):
        settle_from = EN_AT + EN_SETTLE - STEP_SETTLE if k == 0 else start
        found.append(edges.settled_window(rises, settle_from, end, periods=PERIODS, settle=STEP_SETTLE))
    return found


def band_frequencies(time, out, vsup, band):
    """The five settled frequencies of one band's run, in MHz."""
    return [edges.frequency(window) / 1e6 for window in windows(time, out, vsup, band)]


def fixed_part_ns(mhz, current):
    """Intercept b of the line 1/f = a/I + b through a band's points, in ns.

    current may be any quantity proportional to the starving current (the voltage on R_V):
    a scale on I moves a, never b.
    """
    mhz, current = np.asarray(mhz, float), np.asarray(current, float)
    if np.any(current <= 0) or np.any(mhz <= 0):
        raise SimulationError("the fixed part needs positive frequencies and currents")
    _, intercept = lines.fit(1.0 / current, 1e3 / mhz)
    return intercept


# RING CHARACTERISATION
# The ring alone, loaded as the top loads it, at two bias currents a band: the period's slope
# against 1/I, its fixed part, the stage's charged capacitance and the swing it is charged through.
# The two currents sit inside the corner's control current range, from vtoi's DC run
# (model.char_currents).
STAGES = 5
STARVER_RATIO = 8             # starving current over ICTL, as the ring's starvers are drawn
RING_RAIL = 1.0               # 1.25 x 0.8 V
MODEL_FILE = "hagvco_model.txt"
TOP = Path("cells/hagvco.spice")


def ring_wire(top=TOP):
    """The RO wire load of the top, on the characterisation deck's nodes."""
    found = re.search(r"^(X\S+)\s+RO\s+VSS\s+(cparasitic\s+c=\S+)", Path(top).read_text(), re.M | re.I)
    if not found:
        raise SimulationError(f"{top}: no wire load on RO")
    return f"{found.group(1)} ro 0 {found.group(2)}"


def char_dwell(band):
    """Length of one characterisation point: its settling, then PERIODS periods and one spare."""
    return dwell(band, CHAR_SETTLE)


def char_source(band, currents):
    """ICTL's staircase over the two characterisation currents, stepping at the band's dwell."""
    low, high = currents
    step = char_dwell(band)
    return f"ICHAR 0 ictl pwl(0 {low:.4g} {step:.4g} {low:.4g} {step + EDGE:.4g} {high:.4g})"


def characterise(mhz, ring_current, bias, rail=RING_RAIL, ratio=STARVER_RATIO):
    """Band figures from two (frequency, mean ring current) points at two bias currents.

    The period is T = a/I + T0; the ring's current is N*C_eff*V*f plus a leg proportional to I,
    solved from both points together. V_eff = k*a/(N*C_eff) is the swing that the starving
    current k*I charges C_eff through.
    """
    (f1, f2), (i1, i2), (b1, b2) = np.asarray(mhz, float) * 1e6, np.asarray(ring_current, float), bias
    if min(f1, f2, i1, i2, b1, b2) <= 0 or b1 == b2:
        raise SimulationError("characterisation needs positive frequencies and currents at two biases")
    slope = (1 / f1 - 1 / f2) / (1 / b1 - 1 / b2)
    if slope <= 0:
        raise SimulationError("the ring does not speed up with its bias current")
    fixed = 1 / f1 - slope / b1
    ceff, leg = np.linalg.solve([[STAGES * rail * f1, b1], [STAGES * rail * f2, b2]], [i1, i2])
    if ceff <= 0:
        raise SimulationError("the ring's current does not grow with its frequency")
    return {"a_fc": slope * 1e15, "t0_ns": fixed * 1e9, "ceff_ff": ceff * 1e15,
            "veff_v": ratio * slope / (STAGES * ceff), "leg": leg}


def char_figures(time, out, rail_current, shifter_current, vsup, band, currents):
    """Characterisation figures of one band's run at the two bias currents."""
    rises = edges.crossings(time, out, 0.5 * vsup)
    step = char_dwell(band)
    mhz, current = [], []
    for start in (0.0, step):
        window = edges.settled_window(rises, start, start + step, periods=PERIODS, settle=CHAR_SETTLE)
        mhz.append(edges.frequency(window) / 1e6)
        current.append(-edges.mean(time, rail_current - shifter_current, window[0], window[-1]))
    return characterise(mhz, current, currents)


def band_name(name, band):
    """A figure's name for one band: the band goes before the unit (t0_ns to t0_b2_ns)."""
    stem, unit = name.rsplit("_", 1) if "_" in name else (name, "")
    return f"{stem}_b{band}_{unit}" if unit else f"{stem}_b{band}"


# A mismatch sample feeds only the mismatch rows: coverage and overlap, which read each band's two
# ends, and the linearity of bands 1 and 2. So in a sample the outer bands run their ends alone.
SAMPLE_FULL_BANDS = (1, 2)
ENDS = (0, len(CONTROL) - 1)


def points_of(band, sample):
    """Indices into CONTROL of the points that a band's run measures."""
    return ENDS if sample and band not in SAMPLE_FULL_BANDS else tuple(range(len(CONTROL)))


def figures_of(bands, measured=None):
    """All tune figures from the table bands[b] in MHz, at the CONTROL indices measured[b] (every
    point when not given); linearity only for a band measured at every point."""
    measured = measured or [tuple(range(len(CONTROL)))] * len(bands)
    result = {}
    for band, (points, indices) in enumerate(zip(bands, measured)):
        if len(points) != len(indices):
            raise ValueError(f"band {band}: {len(points)} frequencies for {len(indices)} control points")
        for k, value in zip(indices, points):
            result[f"f_b{band}_v{k}_mhz"] = value
    result.update(lines.coverage(bands))
    for band, (points, indices) in enumerate(zip(bands, measured)):
        if len(indices) == len(CONTROL):
            result[f"lin_b{band}_pct"] = lines.linearity_pct(CONTROL, points)
    return result


def table(bands, measured=None):
    """The tuning table as text: a row a band, a column a control point, in MHz; a point not run
    is a dash."""
    measured = measured or [tuple(range(len(CONTROL)))] * len(bands)
    head = "band " + "".join(f"{volts:>9.3f} V" for volts in CONTROL)
    rows = [head]
    for band, (points, indices) in enumerate(zip(bands, measured)):
        found = dict(zip(indices, points))
        rows.append(f"{band:>4} " + "".join(f"{found[k]:>9.1f}  " if k in found else f"{'-':>9}  "
                                            for k in range(len(CONTROL))))
    return "\n".join(rows) + "\n"


def vtoi_line(header, netlist, folder):
    """G (uA/V) and I0 (uA) of the corner's vtoi, from its DC run over the control range."""
    deck = ngspice.write_deck(folder / "vtoi", "hagvco vtoi characterisation", header, netlist, [],
                              Path("benches/vtoi_char.sp").read_text())
    ngspice.run([deck])
    return model.vtoi_fit(*model.read_vtoi(deck.parent / "vtoi.txt"), CONTROL[0], CONTROL[-1])


def model_figures(bands, g_ua_per_v, i0_ua, char, folder, note):
    """Writes the model's file, runs the model at the control points, and returns its figures:
    the V-to-I line, the error against the transistor points and where it is largest."""
    params = folder / MODEL_FILE
    params.write_text(model.params_text(g_ua_per_v, i0_ua, char, note))
    predicted = model.run_model(params, folder / "model", CONTROL[0], CONTROL[-1], len(CONTROL))
    (folder / "model_table.txt").write_text(table(predicted))
    error, band, point = model.model_error(predicted, bands)
    return {"g_ua_per_v": g_ua_per_v, "i0_ua": i0_ua, "model_err_pct": error,
            "model_worst_band": band, "model_worst_v": CONTROL[point]}


def main():
    header, netlist, folder = ngspice.environment()
    vsup = float(os.environ["SIGNOFF_VDD"])
    body = Path("benches/tune.sp").read_text()
    char_body = Path("benches/ring_char.sp").read_text()
    wire = ring_wire()
    # the characterisation feeds no mismatch row, so it runs at the corners only
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    characterising = not sample
    if characterising:
        # the tree as the run starts
        note = f"tune bench at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, {model.commit_note()}"
        g_ua_per_v, i0_ua = vtoi_line(header, netlist, folder)
        currents = model.char_currents(1e-6 * (i0_ua + g_ua_per_v * CONTROL[0]),
                                       1e-6 * (i0_ua + g_ua_per_v * CONTROL[-1]))
    measured = [points_of(band, sample) for band in range(BANDS)]
    decks, char_decks = [], []
    for band, indices in enumerate(measured):
        control = [CONTROL[k] for k in indices]
        params = f".param b0={band & 1} b1={band >> 1} ten={EN_AT} tstop={stop_time(band, len(control)):.4g}"
        decks.append(ngspice.write_deck(folder / f"band{band}", f"hagvco tune, band {band}", header, netlist,
                                        [params, staircase(band, control)], body))
        if not characterising:
            continue
        params = f".param b0={band & 1} b1={band >> 1} tstop={2 * char_dwell(band):.4g}"
        char_decks.append(ngspice.write_deck(folder / f"ring{band}", f"hagvco ring characterisation, band {band}",
                                             header, netlist, [params, wire, char_source(band, currents)], char_body))
    ngspice.run(decks + char_decks)
    bands, more = [], {}
    for band, (deck, indices) in enumerate(zip(decks, measured)):
        time, out, sense = read_table(deck.parent / "tune.txt", 3).T
        found = windows(time, out, vsup, band, len(indices))
        bands.append([edges.frequency(window) / 1e6 for window in found])
        if len(indices) == len(CONTROL):
            drive = [edges.mean(time, sense, window[0], window[-1]) for window in found]
            more[f"b_b{band}_ns"] = fixed_part_ns(bands[-1], drive)
    (folder / "tune_table.txt").write_text(table(bands, measured))
    if characterising:
        char = []
        for band, deck in enumerate(char_decks):
            time, out, rail_current, shifter_current = read_table(deck.parent / "ring.txt", 4).T
            char.append(char_figures(time, out, rail_current, shifter_current, vsup, band, currents))
            more.update({band_name(name, band): value for name, value in char[-1].items()})
        more.update({"ichar_lo_ua": 1e6 * currents[0], "ichar_hi_ua": 1e6 * currents[1]})
        more.update(model_figures(bands, g_ua_per_v, i0_ua, char, folder, note))
    figures({**figures_of(bands, measured), **more})


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        raise SystemExit(f"tune: {error}")
