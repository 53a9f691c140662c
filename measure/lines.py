"""Straight-line fit of a band's tuning curve, and the coverage figures of the four bands."""

import numpy as np

from .spiceout import SimulationError


def fit(x, y):
    """Least-squares line with intercept: (slope, intercept)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) != len(y) or len(x) < 3:
        raise ValueError("a line fit needs three or more points, as many x as y")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def linearity_pct(x, y):
    """Largest distance from the fitted line, as a share of the span y(x_max) - y(x_min), in %.

    The span is taken in magnitude so that a falling curve is judged by its shape alone;
    whether the curve rises is the coverage's concern.
    """
    x, y = np.asarray(x, float), np.asarray(y, float)
    slope, intercept = fit(x, y)
    span = abs(y[np.argmax(x)] - y[np.argmin(x)])
    if span == 0:
        raise ValueError("the curve has no span")
    return float(100.0 * np.max(np.abs(y - (slope * x + intercept))) / span)


def coverage(bands):
    """Figures of the band set. bands[b] lists the frequencies at rising control, band 0 the fastest.

    f_lo and f_hi are the least and greatest of all points; the overlap of bands b and b+1 is
    f(b+1, top) - f(b, bottom) over the span of band b+1, in %.
    """
    if len(bands) < 2:
        raise ValueError("coverage needs two or more bands")
    for band, points in enumerate(bands):
        if not points[-1] > points[0]:
            raise SimulationError(f"band {band} does not rise with control: {points[0]:.4g} to {points[-1]:.4g}")
    every = [value for points in bands for value in points]
    result = {"f_lo_mhz": min(every), "f_hi_mhz": max(every)}
    for band in range(len(bands) - 1):
        fast, slow = bands[band], bands[band + 1]
        result[f"overlap_{band}{band + 1}_pct"] = 100.0 * (slow[-1] - fast[0]) / (slow[-1] - slow[0])
    return result
