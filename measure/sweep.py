"""The model over a fine control grid in every band at each corner, a CSV a corner.

Reads each corner's model file from the newest tune run that holds it, a signoff run or a
signoff sim run; a corner with no file fails the whole sweep.
"""

import sys
from pathlib import Path

from . import model
from .spiceout import SimulationError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
RUNS = (Path("build/signoff/hagvco/spec/tune"), Path("build/signoff/hagvco.sim.tune/spec/tune"))
LOW, HIGH, COUNT = 0.15, 0.45, 61
OUT = Path("build/sweep")


def model_file(corner, runs=RUNS):
    """The newest model file of a corner among the runs' folders."""
    found = [run / corner / "hagvco_model.txt" for run in runs]
    found = [path for path in found if path.is_file()]
    if not found:
        raise SimulationError(f"no model file for {corner} in {', '.join(str(run) for run in runs)}: "
                              f"run tune at {corner} first")
    return max(found, key=lambda path: path.stat().st_mtime)


def csv_text(mhz, low=LOW, high=HIGH):
    """A row a control point: the control in V, then each band's frequency in MHz."""
    count = len(mhz[0])
    rows = ["vctrl_v," + ",".join(f"f_b{band}_mhz" for band in range(len(mhz)))]
    for k in range(count):
        volts = low + (high - low) * k / (count - 1)
        rows.append(f"{volts:.4f}," + ",".join(f"{band[k]:.4f}" for band in mhz))
    return "\n".join(rows) + "\n"


def main(corners=CORNERS):
    paths = {corner: model_file(corner) for corner in corners}
    OUT.mkdir(parents=True, exist_ok=True)
    for corner, path in paths.items():
        mhz = model.run_model(path, OUT / corner, LOW, HIGH, COUNT)
        target = OUT / f"{corner}.csv"
        target.write_text(csv_text(mhz))
        print(f"{target}: {COUNT} points a band from {path}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:] or CORNERS)
    except SimulationError as error:
        raise SystemExit(f"sweep: {error}")
