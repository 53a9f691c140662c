import shutil
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"

pytestmark = pytest.mark.skipif(shutil.which("klayout") is None, reason="klayout not on the PATH")

# LAYERS
ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL3, TOPMETAL2 = (8, 0), (30, 0), (134, 0)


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
    result = subprocess.run(["klayout", "-b", "-r", str(RULES), "-rd", "gds=%s" % path],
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
def test_metal1_wide_line_spaced_passes(tmp_path):
    boxes = [box(METAL1, 0, 0, 0.5, 5), box(METAL1, 0.72, 0, 0.92, 5)]
    code, counts, out = run_rules(write_gds(tmp_path / "m1ok.gds", boxes))
    assert code == 0, out
    assert counts["M1.e"] == 0


def test_metal1_wide_line_too_close_fails(tmp_path):
    boxes = [box(METAL1, 0, 0, 0.5, 5), box(METAL1, 0.7, 0, 0.9, 5)]
    code, counts, out = run_rules(write_gds(tmp_path / "m1bad.gds", boxes))
    assert code == 1, out
    assert counts["M1.e"] == 1


def test_metal1_short_run_passes(tmp_path):
    boxes = [box(METAL1, 0, 0, 0.5, 5), box(METAL1, 0.7, 0, 0.9, 0.9)]
    code, counts, out = run_rules(write_gds(tmp_path / "m1short.gds", boxes))
    assert code == 0, out


def test_metal3_very_wide_line_passes(tmp_path):
    boxes = [box(METAL3, 0, 0, 12, 20), box(METAL3, 12.6, 0, 12.9, 20)]
    code, counts, out = run_rules(write_gds(tmp_path / "m3ok.gds", boxes))
    assert code == 0, out


def test_metal3_very_wide_line_too_close_fails(tmp_path):
    boxes = [box(METAL3, 0, 0, 12, 20), box(METAL3, 12.5, 0, 12.8, 20)]
    code, counts, out = run_rules(write_gds(tmp_path / "m3bad.gds", boxes))
    assert code == 1, out
    assert counts["M3.f"] == 1
    assert counts["M3.e"] == 0


def test_topmetal2_wide_line_passes(tmp_path):
    boxes = [box(TOPMETAL2, 0, 0, 6, 60), box(TOPMETAL2, 11, 0, 13, 60)]
    code, counts, out = run_rules(write_gds(tmp_path / "tm2ok.gds", boxes))
    assert code == 0, out


def test_topmetal2_wide_line_too_close_fails(tmp_path):
    boxes = [box(TOPMETAL2, 0, 0, 6, 60), box(TOPMETAL2, 10, 0, 12, 60)]
    code, counts, out = run_rules(write_gds(tmp_path / "tm2bad.gds", boxes))
    assert code == 1, out
    assert counts["TM2.bR"] == 1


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
