"""Magic's extraction of a drawn block, with its parallel fingers written as one instance each.

python3 layout/merge_fingers.py EXTRACTED OUT

Magic writes every finger of a PCell as a device of its own, and the ring's 1,000 fingers made a
transient ten times slower. Fingers that share model, width, length, gate, bulk and the pair of
diffusion nets become one instance of one finger with m counting them, and each finger's mean
areas and perimeters. The kit's model then evaluates exactly what it evaluated for the separate
fingers, its mismatch scaled by m as for their sum; ng would not do, because the kit charges a
multi-finger device with less edge capacitance than the same fingers drawn apart (19% faster
ring). Devices and MIMs whose terminals all sit on one net (the shorted dummies) carry no current
and are dropped. Every wiring capacitor is kept as extracted.
"""

import re
import sys
from pathlib import Path

NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class NetlistError(ValueError):
    """An extracted netlist that can't be read as Magic writes it."""


def value(text):
    """A SPICE number with its scale suffix."""
    found = NUMBER.match(text)
    if not found or found.group(2).lower() not in SCALE:
        raise NetlistError(f"not a number: {text}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def device(line):
    """(name, nodes, model, {parameter: text}) of an instance line."""
    words = line.split()
    params = dict(word.split("=", 1) for word in words if "=" in word)
    plain = [word for word in words if "=" not in word]
    if len(plain) < 3:
        raise NetlistError(f"not an instance: {line.strip()}")
    return plain[0], plain[1:-1], plain[-1], params


def merge(lines):
    """The lines of one subcircuit body, fingers merged and shorted dummies dropped."""
    kept, groups = [], {}
    for line in lines:
        if not line.strip() or line.lstrip().startswith("*") or not line.lstrip()[0] in "Xx":
            kept.append(line)
            continue
        name, nodes, model, params = device(line)
        if len(set(nodes)) == 1:
            continue
        if model not in MOS:
            kept.append(line)
            continue
        if len(nodes) != 4:
            raise NetlistError(f"{name}: a MOS needs four nodes")
        drain, gate, source, bulk = nodes
        if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
            raise NetlistError(f"{name}: not a single finger")
        key = (model, params.get("w"), params.get("l"), gate, bulk, frozenset((drain, source)))
        groups.setdefault(key, []).append((drain, source, params))
    for index, ((model, width, length, gate, bulk, _), fingers) in enumerate(groups.items()):
        drain, source, first = fingers[0]
        total = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for finger_drain, _, params in fingers:
            own = finger_drain == drain
            total["ad"] += value(params["ad" if own else "as"])
            total["as"] += value(params["as" if own else "ad"])
            total["pd"] += value(params["pd" if own else "ps"])
            total["ps"] += value(params["ps" if own else "pd"])
        count = len(fingers)
        mean = {key: text / count for key, text in total.items()}
        extra = " ".join(f"{key}={text}" for key, text in first.items()
                         if key not in ("w", "l", "ad", "as", "pd", "ps"))
        kept.append(f"XF{index} {drain} {gate} {source} {bulk} {model} w={width} l={length} m={count} "
                    f"ad={mean['ad']:.6g} as={mean['as']:.6g} pd={mean['pd']:.6g} ps={mean['ps']:.6g}"
                    + (f" {extra}" if extra else "") + "\n")
    return kept


def merged_netlist(text):
    """The whole netlist, each subcircuit merged."""
    out, body, inside = [], [], False
    for line in text.splitlines(keepends=True):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            if inside:
                raise NetlistError("a subcircuit inside a subcircuit")
            inside, body = True, []
            out.append(line)
        elif word == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            out.extend(merge(body))
            out.append(line)
            inside = False
        elif inside:
            body.append(line)
        else:
            out.append(line)
    if inside:
        raise NetlistError("a subcircuit without .ends")
    if not any(line.split()[:1] and line.split()[0].lower() == ".subckt" for line in out):
        raise NetlistError("no subcircuit")
    return "".join(out)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 layout/merge_fingers.py EXTRACTED OUT")
    source = Path(argv[1])
    if not source.is_file():
        raise SystemExit(f"merge_fingers: {source} is missing")
    try:
        text = merged_netlist(source.read_text())
    except (NetlistError, KeyError) as error:
        raise SystemExit(f"merge_fingers: {source}: {error}")
    Path(argv[2]).write_text(f"* generated by layout/merge_fingers.py from {source.name}\n" + text)


if __name__ == "__main__":
    main(sys.argv)
