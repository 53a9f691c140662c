import shutil
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"

# LAYERS
ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4, METAL5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
TOPMETAL2 = (134, 0)


def record(kind, datatype, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), kind, datatype) + payload


def real8(value):
    # GDSII excess-64 base-16 real
    if value == 0:
        return bytes(8)
    exponent = 64
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    mantissa = int(value * (1 << 56))
    return struct.pack(">Q", (exponent << 56) | mantissa)


def write_gds(path, boxes):
    """boxes: (layer, datatype, x0, y0, x1, y1) in um, on a 1 nm grid"""
    name = b"CASE"
    data = record(0x00, 0x02, struct.pack(">h", 600))
    data += record(0x01, 0x02, bytes(24))
    data += record(0x02, 0x06, b"CASES\0")
    data += record(0x03, 0x05, real8(1e-3) + real8(1e-9))
    data += record(0x05, 0x02, bytes(24))
    data += record(0x06, 0x06, name)
    for layer, datatype, x0, y0, x1, y1 in boxes:
        corners = [(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]
        xy = b"".join(struct.pack(">ii", round(x * 1000), round(y * 1000)) for x, y in corners)
        data += record(0x08, 0x00)
        data += record(0x0D, 0x02, struct.pack(">h", layer))
        data += record(0x0E, 0x02, struct.pack(">h", datatype))
        data += record(0x10, 0x03, xy)
        data += record(0x11, 0x00)
    data += record(0x07, 0x00)
    data += record(0x04, 0x00)
    path.write_bytes(data)
    return path


def run_rules(path):
    # a rule script that cannot run fails the test, never skips it
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on the PATH: the kit-rule script cannot run"
    result = subprocess.run([klayout, "-b", "-r", str(RULES), "-rd", "gds=%s" % path],
                            capture_output=True, text=True, timeout=120)
    counts = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value.strip().isdigit():
            counts[name.strip()] = int(value)
    return result.returncode, counts, result.stdout


def box(layer, x0, y0, x1, y1):
    return (layer[0], layer[1], x0, y0, x1, y1)


def nmos_with_tie(tie_x):
    # N+ strip 0..2 um; a contacted P+ tie at tie_x
    return [box(ACTIV, 0, 0, 2, 1), box(ACTIV, tie_x, 0, tie_x + 1, 1),
            box(PSD, tie_x - 0.2, -0.2, tie_x + 1.2, 1.2), box(CONT, tie_x + 0.4, 0.4, tie_x + 0.56, 0.56)]


# LU.b
def test_latchup_tie_near_passes(tmp_path):
    code, counts, out = run_rules(write_gds(tmp_path / "near.gds", nmos_with_tie(19.0)))
    assert code == 0, out
    assert counts["LU.b"] == 0


def test_latchup_tie_far_fails(tmp_path):
    code, counts, out = run_rules(write_gds(tmp_path / "far.gds", nmos_with_tie(23.0)))
    assert code == 1, out
    assert counts["LU.b"] == 1


def test_latchup_tie_without_contact_fails(tmp_path):
    boxes = [b for b in nmos_with_tie(5.0) if b[:2] != CONT]
    code, counts, out = run_rules(write_gds(tmp_path / "nocont.gds", boxes))
    assert code == 1, out
    assert counts["LU.b"] == 1


def test_latchup_nplus_in_well_ignored(tmp_path):
    boxes = [box(ACTIV, 0, 0, 2, 1), box(NWELL, -1, -1, 3, 2)]
    code, counts, out = run_rules(write_gds(tmp_path / "well.gds", boxes))
    assert code == 0, out
    assert counts["LU.b"] == 0


# WIDE-LINE SPACING
# Each rule on its own layer, on the kit's 5 nm grid: (rule, layer, width above, run above, least
# space), um, from the kit's rule deck. A breaking case exceeds the width and the run by one grid
# step and falls one step short of the space; its legal twin holds three copies, each with one of
# the three exactly at the rule's limit, so a rule that checks the wrong width, run or space by a
# grid step, or the wrong layer, fails here.
WIDE_CASES = [
    ("M1.e", METAL1, 0.3, 1.0, 0.22), ("M1.f", METAL1, 10.0, 10.0, 0.6),
    ("M2.e", METAL2, 0.39, 1.0, 0.24), ("M2.f", METAL2, 10.0, 10.0, 0.6),
    ("M3.e", METAL3, 0.39, 1.0, 0.24), ("M3.f", METAL3, 10.0, 10.0, 0.6),
    ("M4.e", METAL4, 0.39, 1.0, 0.24), ("M4.f", METAL4, 10.0, 10.0, 0.6),
    ("M5.e", METAL5, 0.39, 1.0, 0.24), ("M5.f", METAL5, 10.0, 10.0, 0.6),
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
]
RULE_NAMES = ["LU.b"] + [case[0] for case in WIDE_CASES]
GRID = 0.005


def wide_pair(layer, width, run, space, x=0.0):
    """A wide line and a narrow neighbour beside it over `run`, the pair's left edge at x."""
    narrow = max(0.3, width / 4)
    length = run + 4 * max(1.0, width)
    return [box(layer, x, 0, x + width, length),
            box(layer, x + width + space, 2 * max(1.0, width), x + width + space + narrow,
                2 * max(1.0, width) + run)]


def reported(counts):
    assert set(counts) == set(RULE_NAMES), counts
    return {rule for rule, count in counts.items() if count}


@pytest.mark.parametrize("rule, layer, width, run, space", WIDE_CASES, ids=[c[0] for c in WIDE_CASES])
def test_wide_line_one_step_over_fails(tmp_path, rule, layer, width, run, space):
    boxes = wide_pair(layer, width + GRID, run + GRID, space - GRID)
    code, counts, out = run_rules(write_gds(tmp_path / "bad.gds", boxes))
    assert code == 1, out
    assert reported(counts) == {rule}, out
    assert counts[rule] == 1, out


@pytest.mark.parametrize("rule, layer, width, run, space", WIDE_CASES, ids=[c[0] for c in WIDE_CASES])
def test_wide_line_at_each_limit_passes(tmp_path, rule, layer, width, run, space):
    # three pairs far apart: width, run and space each exactly at the limit, the other two over it
    pitch = 4 * width + 4 * space + 20
    boxes = (wide_pair(layer, width, run + GRID, space - GRID, 0)
             + wide_pair(layer, width + GRID, run, space - GRID, pitch)
             + wide_pair(layer, width + GRID, run + GRID, space, 2 * pitch))
    code, counts, out = run_rules(write_gds(tmp_path / "ok.gds", boxes))
    assert code == 0, out
    assert reported(counts) == set(), out


# FILES
def test_missing_file_fails(tmp_path):
    code, counts, out = run_rules(tmp_path / "absent.gds")
    assert code == 2, out
    assert not counts


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    code, counts, out = run_rules(path)
    assert code == 2, out
