"""The band search's Icarus bench (benches/band_search_tb.sv) around the settling model: its own
checks on the product, on deliberate test bugs applied to a copy, and on a bad figure file."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ROOT / "tests/cases/model_figures_tt.txt"
TIMEOUT_S = 120


def build(folder, patch=None):
    """The bench compiled in folder from a copy of rtl/ and model/, with a patch applied if given."""
    for part in ("rtl", "model"):
        shutil.copytree(ROOT / part, folder / part)
    (folder / "benches").mkdir()
    shutil.copy(ROOT / "benches/band_search_tb.sv", folder / "benches")
    if patch:
        done = subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests/faults" / patch)], cwd=folder,
                              capture_output=True, text=True, timeout=TIMEOUT_S)
        assert done.returncode == 0, done.stdout + done.stderr
    sim = folder / "search.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(sim), "benches/band_search_tb.sv",
                            "model/hagvco_model.sv", *sorted(str(p.relative_to(folder)) for p in (folder / "rtl").glob("*.sv"))],
                           cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    assert built.returncode == 0, built.stderr
    return sim


def run(sim, figures=FIGURES, window=32, repeats=1):
    return subprocess.run(["vvp", "-n", str(sim), f"+hagvco_params={figures}", "+corner=test", f"+window={window}",
                           f"+repeats={repeats}", "+seed=1"], capture_output=True, text=True, timeout=TIMEOUT_S)


def failures(ran):
    assert ran.returncode == 0, ran.stdout[-500:] + ran.stderr
    found = re.findall(r"^corner_failures = (\d+)$", ran.stdout, re.M)
    assert len(found) == 1
    return int(found[0])


@pytest.fixture(scope="module")
def product(tmp_path_factory):
    return build(tmp_path_factory.mktemp("product"))


def test_product_passes_and_opens_every_window_settled(product):
    ran = run(product)
    assert failures(ran) == 0
    assert re.search(r" 0 windows unsettled \(worst 0\.0[0-4]\d+%\)", ran.stdout)
    # every target clear of the midpoints was searched from random phases, none off the nearest band
    assert re.search(r"0 of \d+ start-phase searches off the nearest band", ran.stdout)


def law_hz(figures, control, band):
    f = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in figures.read_text().splitlines()
         if "=" in line and not line.startswith("#")}
    current = 8 * (f["i0_ua"] + f["g_ua_per_v"] * control) * 1e-6
    return 1 / (5 * f[f"ceff_b{band}_ff"] * 1e-15 * f[f"veff_b{band}_v"] / current + f[f"t0_b{band}_ns"] * 1e-9)


def settle_need_ns(figures, tau_ctrl, tau_band, tol=5e-4):
    """The bench's rule worked here on its own: the longest time for the start's two lags (control
    from 0.42 to 0.30 V in any band, that band to band 2) and each search step of the band at 0.30 V."""
    mid = [law_hz(figures, 0.30, b) for b in range(4)]
    free = [law_hz(figures, 0.42, b) for b in range(4)]
    t = np.arange(0, 2000, 0.1)
    cases = [(mid[b] - free[b], mid[2] - mid[b], mid[2]) for b in range(4)]
    cases += [(0.0, mid[1] - mid[2], mid[1]), (0.0, mid[3] - mid[2], mid[3]), (0.0, mid[0] - mid[1], mid[0])]
    need = 0.0
    for d_ctrl, d_band, f_s in cases:
        error = np.abs(d_ctrl * np.exp(-t / tau_ctrl) + d_band * np.exp(-t / tau_band)) / f_s
        need = max(need, t[np.argmax(error <= tol)])
    return need


def test_settle_choice_known(product, tmp_path):
    # tt's figures with 15 and 8 ns: the start from band 0 needs about 96 ns, four cycles (settle 3)
    need = settle_need_ns(FIGURES, 15.0, 8.0)
    assert 90 < need < 100
    ran = run(product)
    found = re.search(r"the longest step needs ([\d.]+) ns, settle_cycles (\d+)", ran.stdout)
    assert float(found.group(1)) == pytest.approx(need, abs=0.15)
    assert int(found.group(2)) == 3
    # the control's time constant doubled: about twice the time, eight cycles (settle 7)
    slow = tmp_path / "slow.txt"
    slow.write_text(FIGURES.read_text().replace("tau_ctrl_ns = 15", "tau_ctrl_ns = 30"))
    need = settle_need_ns(slow, 30.0, 8.0)
    found = re.search(r"the longest step needs ([\d.]+) ns, settle_cycles (\d+)", run(product, slow).stdout)
    assert float(found.group(1)) == pytest.approx(need, abs=0.15)
    assert int(found.group(2)) == int(np.ceil(need / 25)) - 1 == 7


@pytest.mark.parametrize("patch", ["search_settle_short.patch", "search_band_at_window.patch",
                                   "search_settle_first_only.patch"])
def test_settling_bugs_are_seen(tmp_path, patch):
    ran = run(build(tmp_path, patch))
    assert failures(ran) > 0
    assert "from settled" in ran.stdout


def test_missing_or_bad_time_constant_stops_the_bench(product, tmp_path):
    figures = tmp_path / "figures.txt"
    for text in (FIGURES.read_text().replace("tau_band_ns = 8\n", ""),
                 FIGURES.read_text().replace("tau_ctrl_ns = 15", "tau_ctrl_ns = 0")):
        figures.write_text(text)
        ran = run(product, figures)
        assert ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr
        assert "corner_failures" not in ran.stdout
