"""Power bench: the control that puts the VCO at 800 MHz in the band with the most capacitance
that reaches it, found by secant steps, and the supply power there (divider excluded)."""

import os
from pathlib import Path

from . import edges, ngspice
from .spiceout import SimulationError, figures, read_table

TARGET_MHZ = 800.0
TOLERANCE = 0.005    # frequency within 0.5% of the target
TRIES = 6            # secant steps at most
EN_AT = 20e-9
SETTLE_AT = 200e-9   # window begins 200 ns after EN, as in func
STOP = 330e-9
CONTROL_RANGE = (0.15, 0.45)


def measure(folder, vsup):
    """(frequency in MHz, supply power in mW) over the settled window of one run."""
    time, out, supply, _ = read_table(folder / "power.txt", 4).T
    window = edges.settled_window(edges.crossings(time, out, 0.5 * vsup), EN_AT + SETTLE_AT)
    current = -edges.mean(time, supply, window[0], window[-1])
    return edges.frequency(window) / 1e6, vsup * current * 1e3


def choose_band(tops):
    """The slowest band whose top reaches the target; tops[b] is band b's frequency at the top control."""
    reaching = [band for band, top in enumerate(tops) if top >= TARGET_MHZ]
    if not reaching:
        raise SimulationError(f"no band reaches {TARGET_MHZ:g} MHz: tops {', '.join(f'{t:.0f}' for t in tops)}")
    return max(reaching)


def secant(points):
    """Next control from the two latest (control, MHz) points, kept inside the control range."""
    (x0, f0), (x1, f1) = points[-2], points[-1]
    if f1 == f0:
        raise SimulationError("frequency does not move with control")
    x = x1 + (TARGET_MHZ - f1) * (x1 - x0) / (f1 - f0)
    return min(max(x, CONTROL_RANGE[0]), CONTROL_RANGE[1])


class Runner:
    def __init__(self):
        self.header, self.netlist, self.folder = ngspice.environment()
        self.vsup = float(os.environ["SIGNOFF_VDD"])
        self.body = Path("benches/power.sp").read_text()
        self.count = 0

    def batch(self, settings):
        """Run (band, control) pairs side by side; their (MHz, mW) in order."""
        decks = []
        for band, control in settings:
            self.count += 1
            lines = [f".param b0={band & 1} b1={band >> 1} ten={EN_AT} tstop={STOP}",
                     f"vctl vctrl_src 0 {control:.5f}"]
            decks.append(ngspice.write_deck(self.folder / f"run{self.count}", f"hagvco power, band {band}",
                                            self.header, self.netlist, lines, self.body))
        ngspice.run(decks)
        return [measure(deck.parent, self.vsup) for deck in decks]


def search(runner):
    """(band, control, MHz, mW, folder of that run) at the target frequency."""
    top = CONTROL_RANGE[1]
    tops = runner.batch([(band, top) for band in range(4)])
    band = choose_band([mhz for mhz, _ in tops])
    points = [(0.30, runner.batch([(band, 0.30)])[0]), (top, tops[band])]
    for _ in range(TRIES):
        control = secant([(x, mhz) for x, (mhz, _) in points])
        points.append((control, runner.batch([(band, control)])[0]))
        mhz, milliwatts = points[-1][1]
        if abs(mhz - TARGET_MHZ) <= TOLERANCE * TARGET_MHZ:
            return band, control, mhz, milliwatts, runner.folder / f"run{runner.count}"
    raise SimulationError(f"no control within {TOLERANCE:.1%} of {TARGET_MHZ:g} MHz after {TRIES} steps")


def main():
    band, control, mhz, milliwatts, _ = search(Runner())
    figures({"p_mw": milliwatts, "f_mhz": mhz, "band": band, "vctrl_v": control})


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError) as error:
        raise SystemExit(f"power: {error}")
