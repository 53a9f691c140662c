"""The model's figure file of one corner, from the figures that the benches printed at it.

usage: python3 -m measure.model_figures OUT LOG [LOG...]

Each LOG holds `name = value` lines (a command bench's output); the file written holds the
fourteen figures that model/hagvco_model.sv reads, and says that it was generated.
"""

import re
import sys
from pathlib import Path

BANDS = 4
NAMES = ("g_ua_per_v", "i0_ua",
         *(f"ceff_b{band}_ff" for band in range(BANDS)),
         *(f"veff_b{band}_v" for band in range(BANDS)),
         *(f"t0_b{band}_ns" for band in range(BANDS)))
POSITIVE = {name for name in NAMES if name.startswith(("g_", "ceff_", "veff_"))}
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
MARK = "generated_by_measure_model_figures = 1"


def read_figures(texts):
    """The model's figures among the lines of each text; a figure given twice must agree."""
    found = {}
    for text in texts:
        for line in text.splitlines():
            match = LINE.match(line)
            if not match or match.group(1) not in NAMES:
                continue
            name, word = match.groups()
            try:
                value = float(word)
            except ValueError:
                raise ValueError(f"{name}: unreadable value {word!r}") from None
            if value != value or abs(value) == float("inf"):
                raise ValueError(f"{name}: {word} is not a number")
            if name in found and found[name] != value:
                raise ValueError(f"{name}: printed as {found[name]} and as {value}")
            found[name] = value
    return found


def model_file(figures):
    """The text of a figure file; every figure must be there, and sizes positive."""
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise ValueError("missing figures: " + ", ".join(missing))
    wrong = [name for name in sorted(POSITIVE) if figures[name] <= 0]
    if wrong:
        raise ValueError("figures that must be positive: " + ", ".join(wrong))
    return "\n".join([MARK] + [f"{name} = {figures[name]:.6g}" for name in NAMES]) + "\n"


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__.strip().splitlines()[2])
    out, logs = Path(argv[0]), [Path(name) for name in argv[1:]]
    for log in logs:
        if not log.is_file():
            raise SystemExit(f"model_figures: no {log}")
    try:
        text = model_file(read_figures(log.read_text(errors="replace") for log in logs))
    except ValueError as error:
        raise SystemExit(f"model_figures: {error}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
