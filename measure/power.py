"""Power bench: the control that puts the VCO at 800 MHz in the band with the most capacitance
that reaches it, and the supply power there (divider excluded).

The three slower bands run at the top control side by side, and the band is chosen from their
frequencies (band 0 runs only when none of them reaches); that band then runs the two lower
steps of a short staircase, the control is interpolated from its three points and confirmed in
one run, with one more interpolated run at most."""

import os
from pathlib import Path

import numpy as np

from . import edges, ngspice, tune
from .spiceout import SimulationError, figures, read_table

TARGET_MHZ = 800.0
TOLERANCE = 0.005    # frequency within 0.5% of the target
STAIRCASE = (0.30, 0.375, 0.45)
CONFIRMS = 2         # the confirming run and one correction
SETTLED = tune.SETTLES["tt"]["start"]   # power runs at tt: the window begins once the running start has settled
STOP = 190e-9
CONTROL_RANGE = (0.15, 0.45)


def measure(folder, vsup):
    """(frequency in MHz, supply power in mW) over the settled window of one run."""
    time, out, supply, _ = read_table(folder / "power.txt", 4).T
    window = edges.settled_window(edges.crossings(time, out, 0.5 * vsup), 0.0, settle=SETTLED)
    current = -edges.mean(time, supply, window[0], window[-1])
    return edges.frequency(window) / 1e6, vsup * current * 1e3


def choose_band(tops):
    """The slowest band whose top reaches the target; tops[b] is band b's frequency at the top control."""
    reaching = [band for band, top in enumerate(tops) if top >= TARGET_MHZ]
    if not reaching:
        raise SimulationError(f"no band reaches {TARGET_MHZ:g} MHz: tops {', '.join(f'{t:.0f}' for t in tops)}")
    return max(reaching)


def interpolate(points):
    """Control for the target from a band's (control, MHz) points: the parabola through the three
    nearest the target, solved on a fine grid of the control range. The band must rise."""
    points = sorted(points)
    controls, mhz = np.array(points).T
    if np.any(np.diff(mhz) <= 0):
        raise SimulationError("frequency does not rise with control")
    nearest = np.sort(np.argsort(np.abs(mhz - TARGET_MHZ))[:3])
    curve = np.polyfit(controls[nearest], mhz[nearest], min(2, len(nearest) - 1))
    grid = np.linspace(*CONTROL_RANGE, 3001)
    values = np.polyval(curve, grid)
    if np.any(np.diff(values) <= 0):
        raise SimulationError("the interpolated curve does not rise over the control range")
    if not values[0] <= TARGET_MHZ <= values[-1]:
        raise SimulationError(f"{TARGET_MHZ:g} MHz lies outside the band's reach")
    return float(np.interp(TARGET_MHZ, values, grid))


class Runner:
    def __init__(self):
        self.header, self.netlist, self.folder = ngspice.environment()
        self.vsup = float(os.environ["SIGNOFF_VDD"])
        self.process = tune.process_of()
        self.body = Path("benches/power.sp").read_text()
        self.count = 0

    def deck(self, name, band, lines, body):
        self.count += 1
        return ngspice.write_deck(self.folder / f"{name}{self.count}", f"hagvco power, band {band}",
                                  self.header, self.netlist, lines, body)

    def staircases(self, cases):
        """Each (band, controls) case's frequencies at its controls, one staircase run a case as the
        tune bench runs its points, side by side."""
        runs = []
        for band, control in cases:
            self.count += 1
            runs.append(tune.write_run(self.folder / f"staircase{self.count}", self.header, self.netlist,
                                       [(band, volts) for volts in control], self.process,
                                       f"hagvco power, band {band}"))
        ngspice.run([deck for deck, _ in runs])
        return [tune.read_run(deck, steps, self.vsup) for deck, steps in runs]

    def point(self, band, control):
        """(MHz, mW) at one control, and the run's folder."""
        lines = [f".param b0={band & 1} b1={band >> 1} tstop={STOP}", f"vctl vctrl_src 0 {control:.5f}"]
        deck = self.deck("run", band, lines, self.body)
        ngspice.run([deck])
        return measure(deck.parent, self.vsup), deck.parent


def choose_from_tops(runner):
    """(band, its frequency at the top control): the slower bands' tops run side by side, band 0's
    only when none of them reaches the target."""
    top = STAIRCASE[-1:]
    tops = [0.0] + [points[0] for points in runner.staircases([(band, top) for band in (1, 2, 3)])]
    if max(tops) < TARGET_MHZ:
        tops[0] = runner.staircases([(0, top)])[0][0]
    band = choose_band(tops)
    return band, tops[band]


def search(runner):
    """(band, control, MHz, mW, folder of that run) at the target frequency."""
    band, top_mhz = choose_from_tops(runner)
    lower = STAIRCASE[:-1]
    points = list(zip(lower, runner.staircases([(band, lower)])[0])) + [(STAIRCASE[-1], top_mhz)]
    for _ in range(CONFIRMS):
        control = interpolate(points)
        (mhz, milliwatts), folder = runner.point(band, control)
        if abs(mhz - TARGET_MHZ) <= TOLERANCE * TARGET_MHZ:
            return band, control, mhz, milliwatts, folder
        points.append((control, mhz))
    raise SimulationError(f"no control within {TOLERANCE:.1%} of {TARGET_MHZ:g} MHz after {CONFIRMS} runs")


def main():
    band, control, mhz, milliwatts, _ = search(Runner())
    figures({"p_mw": milliwatts, "f_mhz": mhz, "band": band, "vctrl_v": control})


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError) as error:
        raise SystemExit(f"power: {error}")
