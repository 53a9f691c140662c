"""Reading what ngspice wrote: wrdata tables and its log."""

import re
from pathlib import Path

import numpy as np

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|no such command|undefined parameter|too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    """A run whose output can't be trusted: ngspice failed, or wrote nothing readable."""


def check_log(text, name="ngspice"):
    found = ERROR.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise SimulationError(f"{name}: {line.strip()}")


def read_table(path, columns, singlescale=False):
    """A wrdata file as an array of shape (rows, columns).

    wrdata writes a time column before every vector; the repeats are dropped, so
    columns counts the time and the vectors (v(out) alone gives 2). With wr_singlescale
    set, the scale is written once and every column is kept.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SimulationError(f"{path.name}:{number}: not a number in '{line.strip()[:60]}'") from None
        expected = columns if singlescale else 2 * (columns - 1)
        if len(values) != expected:
            raise SimulationError(f"{path.name}:{number}: {len(values)} columns, expected {expected}")
        rows.append(values if singlescale else [values[0]] + values[1::2])
    if len(rows) < 2:
        raise SimulationError(f"{path.name} holds no waveform")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    return table


def figures(values):
    """Print figures as signoff reads them, one 'name = number' a line."""
    for name, value in values.items():
        if not np.isfinite(value):
            raise SimulationError(f"figure {name} is not a number")
        print(f"{name} = {value:.6g}")


def logged(text, names):
    """{name: number} of the lines 'name = number' that a deck echoed; each name must be there once
    or more (the last one counts) with a number."""
    found = {}
    for line in text.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in names:
            try:
                found[words[0].strip()] = float(words[1])
            except ValueError:
                raise SimulationError(f"{words[0].strip()} is not a number: '{line.strip()[:60]}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"not in the log: {', '.join(missing)}")
    return found
