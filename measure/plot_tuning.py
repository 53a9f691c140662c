"""Writes doc/tuning_curves.png: the model's tuning curves at the four corners (lines, from the
sweep CSVs of `make sweep`) and the transistors' twenty points of the same run's tune bench
(markers, from each corner's tune log). Run by `make plots`; the image says that this script made
it and from which run."""

import csv
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CONTROL = (0.15, 0.225, 0.30, 0.375, 0.45)
POINT = re.compile(r"^f_b(\d)_v(\d)_mhz\s*=\s*(\S+)\s*$")


def transistor_points(log):
    """{band: [MHz at each control point]} from a tune log's 'name = value' lines."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = POINT.match(line)
        if match:
            band, k, value = int(match.group(1)), int(match.group(2)), float(match.group(3))
            found.setdefault(band, {})[k] = value
    if sorted(found) != [0, 1, 2, 3] or any(sorted(points) != list(range(5)) for points in found.values()):
        raise SystemExit(f"{log}: the tune log does not hold all twenty points")
    return {band: [points[k] for k in range(5)] for band, points in found.items()}


def sweep_curves(path):
    """{band: ([V], [MHz])} from a sweep CSV of `make sweep`: vctrl_v, then f_b0_mhz to f_b3_mhz."""
    curves = {band: ([], []) for band in range(4)}
    with open(path) as handle:
        reader = csv.DictReader(handle)
        missing = {"vctrl_v", *(f"f_b{band}_mhz" for band in range(4))} - set(reader.fieldnames or ())
        if missing:
            raise SystemExit(f"{path}: no column {', '.join(sorted(missing))}")
        for row in reader:
            for band in range(4):
                curves[band][0].append(float(row["vctrl_v"]))
                curves[band][1].append(float(row[f"f_b{band}_mhz"]))
    if len(curves[0][0]) < 2:
        raise SystemExit(f"{path}: fewer than two control points")
    return curves


def main(run_folder, sweep_folder, png, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 4, figsize=(12, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        points = transistor_points(Path(run_folder) / corner / "command.log")
        curves = sweep_curves(Path(sweep_folder) / f"{corner}.csv")
        for band in range(4):
            line, = axis.plot(*curves[band], lw=1.2, label=f"band {band}")
            axis.plot(CONTROL, points[band], "o", ms=3.5, color=line.get_color())
        axis.set_title(corner)
        axis.set_xlabel("VCTRL (V)")
        axis.axhspan(400, 800, color="0.92", zorder=0)
        axis.grid(True, lw=0.3)
    axes[0].set_ylabel("frequency (MHz)")
    axes[-1].legend(fontsize=7, loc="upper left")
    figure.text(0.01, 0.01, f"lines: model (make sweep); dots: extracted transistors (tune); {label}. "
                "Made by measure/plot_tuning.py.", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(png, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: python3 -m measure.plot_tuning RUN_TUNE_FOLDER SWEEP_FOLDER OUT.png LABEL")
    main(*sys.argv[1:])
