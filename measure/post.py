"""Figures of the VCO's plain decks, from the tables they write in $SIGNOFF_DIR.

python3 -m measure.post BENCH [FOLDER]
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import edges, loopgain
from .spiceout import SimulationError, figures, read_table

VSUP_MID = 0.5      # crossings at half the supply
EN_RISE = 20e-9     # func and settle decks: EN rises here
SETTLE_AT = 200e-9  # settling row: frequency from 200 ns after EN
FINAL_AFTER = 150e-9  # settle deck: the final value begins at least this long after that
PLATES = 5            # lower plates of each kind, U (Cu) and T (2Cu), one a stage


def func(folder, vsup):
    """Frequency, swing and duty at OUT, and the standby current before EN rises."""
    time, out, supply = read_table(folder / "func.txt", 3).T
    rises = edges.crossings(time, out, VSUP_MID * vsup)
    window = edges.settled_window(rises, EN_RISE + SETTLE_AT)
    standby = -edges.mean(time, supply, 5e-9, EN_RISE - 2e-9)
    result = {
        "f_mhz": edges.frequency(window) / 1e6,
        "swing_pct": 100.0 * edges.swing(time, out, VSUP_MID * vsup, window) / vsup,
        "duty_pct": edges.duty(time, out, VSUP_MID * vsup, window),
        "standby_ua": standby * 1e6,
    }
    table = read_table(folder / "func_plates.txt", 1 + 2 * PLATES, singlescale=True)
    result.update(plate_levels(table, window[0], window[-1]))
    return result


def plate_levels(table, start, stop):
    """Lowest, highest and mean level of the U plates (columns 1 to 5) and the T plates (6 to 10)
    over [start, stop], the mean as the mean of the plates' time averages, with its spread."""
    time = table[:, 0]
    inside = (time >= start) & (time <= stop)
    result = {}
    for kind, first in (("u", 1), ("t", 1 + PLATES)):
        levels = table[inside, first:first + PLATES]
        if len(levels) < 2:
            raise SimulationError(f"no plate samples between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
        means = [edges.mean(time, table[:, column], start, stop) for column in range(first, first + PLATES)]
        result[f"{kind}_min_v"] = float(np.min(levels))
        result[f"{kind}_max_v"] = float(np.max(levels))
        result[f"{kind}_mean_v"] = float(np.mean(means))
        result[f"{kind}_mean_spread_mv"] = 1e3 * float(np.max(means) - np.min(means))
    return result


def settle(folder, vsup):
    """Largest single-period error from 200 ns after EN on, against the mean of the last 16 periods,
    which begin at least 150 ns later."""
    result = {}
    for case in ("lo", "hi"):
        time, out = read_table(folder / f"settle_{case}.txt", 2).T
        rises = edges.crossings(time, out, VSUP_MID * vsup)
        final_window = rises[-(edges.MEAN_PERIODS + 1):]
        if len(final_window) < edges.MEAN_PERIODS + 1 or final_window[0] < EN_RISE + SETTLE_AT + FINAL_AFTER:
            raise SimulationError(f"settle_{case}: too few periods for the final value")
        final = edges.frequency(final_window)
        errors = edges.period_errors(rises, EN_RISE + SETTLE_AT, final)
        ripple = edges.period_errors(final_window, final_window[0], final)
        result[f"err_{case}_pct"] = float(np.max(np.abs(errors)))
        result[f"ripple_{case}_pct"] = float(np.max(np.abs(ripple)))
        result[f"f_{case}_mhz"] = final / 1e6
    return result


SUPPLY_FROM = 120e-9   # supply deck: from its running start; ss_hot needs about 105 ns to 0.02%
SUPPLY_PERIODS = 8


def supply(folder, vsup):
    """Largest minus smallest frequency over the supply sweep, as a share of the mean, per band.

    Beside it, the move from 1.08 to 1.32 V split by cause: the rail's share (-dV/V), the control
    current's (dI/I, from the voltage on R_V), and what is left (band switches, inverters).
    """
    result = {}
    for band in (0, 3):
        found, rail, drive = [], [], []
        for volts in (1.08, 1.20, 1.32):
            time, out, ring_rail, sense = read_table(folder / f"supply_b{band}_{volts:.2f}.txt", 4).T
            rises = edges.crossings(time, out, VSUP_MID * volts)
            window = edges.settled_window(rises, 0.0, periods=SUPPLY_PERIODS, settle=SUPPLY_FROM)
            found.append(edges.frequency(window))
            rail.append(edges.mean(time, ring_rail, window[0], window[-1]))
            drive.append(edges.mean(time, sense, window[0], window[-1]))
        moved = 100.0 * (found[-1] - found[0]) / found[0]
        rail_part = -100.0 * (rail[-1] - rail[0]) / rail[0]
        drive_part = 100.0 * (drive[-1] - drive[0]) / drive[0]
        result[f"dfs_b{band}_pct"] = 100.0 * (max(found) - min(found)) / np.mean(found)
        result[f"f_b{band}_mhz"] = float(np.mean(found)) / 1e6
        result[f"rail_move_b{band}_mv"] = 1e3 * (max(rail) - min(rail))
        result[f"split_rail_b{band}_pct"] = rail_part
        result[f"split_ictl_b{band}_pct"] = drive_part
        result[f"split_rest_b{band}_pct"] = moved - rail_part - drive_part
    return result


STEP_AT = 160e-9     # loopstep deck: VREF steps here


def loopstep(folder, vsup):
    """Overshoot of the ring rail after a VREF step, the rail averaged over each ring period, in %
    of the step it settles to."""
    result = {}
    for control, case in (("0.15", "lo"), ("0.45", "hi")):
        time, out, rail = read_table(folder / f"loopstep_{control}.txt", 3).T
        averages = edges.period_means(time, rail, edges.crossings(time, out, VSUP_MID * vsup))
        result[f"reg_overshoot_{case}_pct"] = edges.overshoot(averages, STEP_AT)
    return result


def loops(folder, vsup):
    """Phase margin and unity-gain frequency of both loops at the lowest and highest ring current."""
    result = {}
    for control, case in (("0.15", "lo"), ("0.45", "hi")):
        voltage, current = (folder / f"loops_{control}_{run}.txt" for run in ("v", "i"))
        freq, vectors = loopgain.read_ac(voltage, 6)
        freq_i, injected = loopgain.read_ac(current, 6)
        if len(freq) != len(freq_i) or not np.allclose(freq, freq_i):
            raise SimulationError(f"loops at {control} V: the two probe runs have different frequencies")
        for loop, first in (("vtoi", 0), ("reg", 3)):
            gain = loopgain.loop_gain(*vectors[first:first + 3], injected[first + 2])
            margin, crossover = loopgain.margin(freq, gain)
            result[f"{loop}_pm_{case}_deg"] = margin
            result[f"{loop}_ugf_{case}_mhz"] = crossover / 1e6
    return result


# plates deck: the held start's release, the band changes and the runs' ends
HELD_RELEASE = 10e-9
CHANGE_TO_B0 = 270e-9
CHANGE_TO_B3 = 520e-9
CHANGE_STOP = 740e-9
STATIC_STOP = 420e-9
FINAL_AFTER_CHANGE = 150e-9   # a final window begins at least this long after its start or change
READ_AFTER = 100e-9           # the band change's error is read from this long after the bits move


def final_frequency(rises, start, stop):
    """Mean frequency of the last MEAN_PERIODS periods before stop, which must begin at least
    FINAL_AFTER_CHANGE after start; returns (Hz, time the window begins)."""
    rises = np.asarray(rises)
    window = rises[rises <= stop][-(edges.MEAN_PERIODS + 1):]
    if len(window) < edges.MEAN_PERIODS + 1 or window[0] < start + FINAL_AFTER_CHANGE:
        raise SimulationError(f"too few settled periods before {stop * 1e9:.0f} ns")
    return edges.frequency(window), window[0]


def change_figures(rises, change, stop, name, within=1.0):
    """A change at `change`: the largest single-period error from READ_AFTER on, the largest from
    the change on, and the time after the change from which every period is within `within` %,
    each against the mean of the last periods before stop."""
    final, window_start = final_frequency(rises, change, stop)
    rises = np.asarray(rises)
    segment = rises[(rises >= change) & (rises <= window_start)]
    errors = edges.period_errors(segment, change, final)
    read = segment[:-1] >= change + READ_AFTER
    if not np.any(read):
        raise SimulationError(f"{name}: no whole period between {READ_AFTER * 1e9:.0f} ns after the change and the final window")
    late = np.nonzero(np.abs(errors) > within)[0]
    return {
        f"err_{name}_pct": float(np.max(np.abs(errors[read]))),
        f"peak_{name}_pct": float(np.max(np.abs(errors))),
        f"within{within:g}_{name}_ns".replace(".", ""): float((segment[1:][late[-1]] - change) * 1e9) if len(late) else 0.0,
        f"f_{name}_mhz": final / 1e6,
    }


def plates(folder, vsup):
    """Band 0 from EN against band 0 from a held start, band changes 1 to 0 and 0 to 3, and the
    levels of the ten lower plates in band 0 over the settled window of the start from EN."""
    table = read_table(folder / "plates_en.txt", 2 + 2 * PLATES, singlescale=True)
    time, out = table[:, 0], table[:, 1]
    rises = edges.crossings(time, out, VSUP_MID * vsup)
    f_en, window_start = final_frequency(rises, EN_RISE, STATIC_STOP)
    result = {"f_en_mhz": f_en / 1e6}
    result.update(plate_levels(np.delete(table, 1, axis=1), window_start, time[-1]))

    time, out, _, _ = read_table(folder / "plates_held.txt", 4, singlescale=True).T
    held = change_figures(edges.crossings(time, out, VSUP_MID * vsup), HELD_RELEASE, STATIC_STOP, "held", 0.2)
    result.update(held)
    result["starts_pct"] = 100.0 * (held["f_held_mhz"] - result["f_en_mhz"]) / result["f_en_mhz"]

    time, out, _, _ = read_table(folder / "plates_change.txt", 4, singlescale=True).T
    rises = edges.crossings(time, out, VSUP_MID * vsup)
    result.update(change_figures(rises, CHANGE_TO_B0, CHANGE_TO_B3, "b10"))
    result.update(change_figures(rises, CHANGE_TO_B3, CHANGE_STOP, "b03"))
    result["b0_change_vs_en_pct"] = 100.0 * (result["f_b10_mhz"] - result["f_en_mhz"]) / result["f_en_mhz"]
    return result


BENCHES = {"func": func, "settle": settle, "supply": supply, "loops": loops, "loopstep": loopstep,
           "plates": plates}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m measure.post {{{','.join(BENCHES)}}} [FOLDER]")
    folder = Path(argv[2] if len(argv) == 3 else os.environ["SIGNOFF_DIR"])
    vsup = float(os.environ["SIGNOFF_VDD"])
    try:
        figures(BENCHES[argv[1]](folder, vsup))
    except SimulationError as error:
        raise SystemExit(f"{argv[1]}: {error}")


if __name__ == "__main__":
    main(sys.argv)
