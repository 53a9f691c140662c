"""Edges, periods and levels of a clock waveform."""

import numpy as np

from .spiceout import SimulationError

SETTLE_S = 40e-9      # least settling time after a change
SETTLE_PERIODS = 8    # and least settling periods
MEAN_PERIODS = 16     # periods averaged for one frequency


def crossings(time, volts, level, rising=True):
    """Times at which the waveform crosses level in one direction, linearly interpolated."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    above = volts >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = volts[index], volts[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def settled_window(rises, start, stop=np.inf, periods=MEAN_PERIODS, settle=SETTLE_S):
    """The rising edges of the first `periods` periods that begin after settling from `start`.

    Settling is at least `settle` seconds and SETTLE_PERIODS periods; the window must end before stop.
    """
    rises = np.asarray(rises)
    after = rises[(rises >= start) & (rises <= stop)]
    if len(after) < 2:
        raise SimulationError(f"fewer than two edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    skip_time = np.searchsorted(after, start + settle)
    first = max(skip_time, SETTLE_PERIODS)
    window = after[first:first + periods + 1]
    if len(window) < periods + 1:
        raise SimulationError(f"only {max(len(window) - 1, 0)} settled periods after {start * 1e9:.1f} ns, "
                              f"{periods} needed")
    return window


def frequency(window):
    """Mean frequency over the periods between the first and last edge of the window."""
    return (len(window) - 1) / (window[-1] - window[0])


def duty(time, volts, level, window):
    """Share of the window's periods spent above level, in %."""
    falls = crossings(time, volts, level, rising=False)
    falls = falls[(falls > window[0]) & (falls < window[-1])]
    if len(falls) != len(window) - 1:
        raise SimulationError(f"{len(falls)} falling edges inside {len(window) - 1} periods")
    return 100.0 * np.sum(falls - window[:-1]) / (window[-1] - window[0])


def levels(time, volts, level, window, share=0.5):
    """Settled (high, low) levels over the window's periods.

    Each level is the mean over the middle `share` of every high or low phase, so the edges and
    their overshoot never count; a driver that stops short of a rail reads short.
    """
    falls = crossings(time, volts, level, rising=False)
    falls = falls[(falls > window[0]) & (falls < window[-1])]
    if len(falls) != len(window) - 1:
        raise SimulationError(f"{len(falls)} falling edges inside {len(window) - 1} periods")
    highs, lows = [], []
    for rise, fall, next_rise in zip(window[:-1], falls, window[1:]):
        for start, stop, found in ((rise, fall, highs), (fall, next_rise, lows)):
            middle, half = 0.5 * (start + stop), 0.5 * share * (stop - start)
            found.append(mean(time, volts, middle - half, middle + half))
    return float(np.mean(highs)), float(np.mean(lows))


def swing(time, volts, level, window):
    """Settled swing over the window: the high level less the low level."""
    high, low = levels(time, volts, level, window)
    return high - low


def period_errors(rises, start, final):
    """Each single period's frequency from start on, as its error against final in %."""
    rises = np.asarray(rises)
    edges = rises[rises >= start]
    if len(edges) < 2:
        raise SimulationError(f"no whole period after {start * 1e9:.1f} ns")
    return 100.0 * (1.0 / np.diff(edges) - final) / final


def mean(time, values, start, stop):
    """Time average over [start, stop], trapezoidal."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise SimulationError(f"no samples between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    t, v = time[inside], values[inside]
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def period_means(time, values, rises):
    """(start of each period, mean of values over it) for every whole period between rises."""
    rises = np.asarray(rises)
    if len(rises) < 3:
        raise SimulationError("fewer than two whole periods")
    means = [mean(time, values, start, stop) for start, stop in zip(rises[:-1], rises[1:])]
    return rises[:-1], np.array(means)


def overshoot(averages, step_at, tail=16):
    """Peak excursion past the final value after a step at step_at, in % of the step.

    averages is (times, values); the level before the step is the mean of the last `tail`
    values before it, the final one the mean of the last `tail` values of the record.
    """
    times, values = averages
    before, after = values[times < step_at], values[times >= step_at]
    if len(before) < tail or len(after) < 2 * tail:
        raise SimulationError(f"too few periods around the step: {len(before)} before, {len(after)} after")
    start, final = np.mean(before[-tail:]), np.mean(after[-tail:])
    step = final - start
    if step == 0:
        raise SimulationError("the step moved nothing")
    peak = np.max(after) if step > 0 else np.min(after)
    return float(100.0 * max((peak - final) / step, 0.0))
