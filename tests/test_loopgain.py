import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import loopgain
from measure.spiceout import SimulationError

CASES = Path(__file__).parent / "cases"


def known(freq):
    s = 2j * np.pi * np.asarray(freq)
    return 1000 * 20e3 / 25e3 / ((1 + s * 1e-6) * (1 + s * 10e-9))


def known_margin():
    freq = np.logspace(3, 9, 200001)
    gain = known(freq)
    index = np.argmin(np.abs(np.abs(gain) - 1))
    return 180 + np.degrees(np.angle(gain[index])), freq[index]


def test_margin_of_known_two_pole_loop():
    freq = np.logspace(3, 9, 241)
    pm, ugf = loopgain.margin(freq, known(freq))
    want_pm, want_ugf = known_margin()
    assert pm == pytest.approx(want_pm, abs=0.2)
    assert ugf == pytest.approx(want_ugf, rel=0.01)


def test_margin_takes_worst_crossing_in_both_orders():
    freq = np.logspace(3, 7, 5)
    magnitude = np.array([10.0, 10.0, 0.1, 10.0, 0.1])
    for first, second, ugf_want in ((-100.0, -130.0, np.sqrt(1e6 * 1e7)), (-130.0, -100.0, np.sqrt(1e4 * 1e5))):
        phase = np.radians([0.0, first, first, second, second])
        pm, ugf = loopgain.margin(freq, magnitude * np.exp(1j * phase))
        assert pm == pytest.approx(50.0, abs=1e-6)
        assert ugf == pytest.approx(ugf_want, rel=1e-6)


def test_margin_needs_gain_and_negative_loop():
    freq = np.logspace(3, 9, 61)
    with pytest.raises(SimulationError):
        loopgain.margin(freq, 0.5 / (1 + 1j * freq / 1e6))
    with pytest.raises(SimulationError):
        loopgain.margin(freq, -known(freq))
    with pytest.raises(SimulationError):
        loopgain.margin(freq, 1e6 * np.ones_like(freq))


def test_probe_on_known_loop(tmp_path):
    # a probe that cannot run fails, never skips
    assert shutil.which("ngspice"), "ngspice is missing"
    deck = tmp_path / "loop.sp"
    deck.write_text((CASES / "loop_known.sp").read_text())
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    freq, (va, vb, iv) = loopgain.read_ac(tmp_path / "loop_v.txt", 3)
    _, (_, _, ii) = loopgain.read_ac(tmp_path / "loop_i.txt", 3)
    gain = loopgain.loop_gain(va, vb, iv, ii)
    assert np.allclose(gain, known(freq), rtol=1e-3)
    pm, _ = loopgain.probe_margin(tmp_path / "loop_v.txt", tmp_path / "loop_i.txt")
    assert pm == pytest.approx(known_margin()[0], abs=0.3)


def test_garbled_table_fails(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text((CASES / "garbled_ac.txt").read_text())
    with pytest.raises(SimulationError):
        loopgain.read_ac(bad, 3)
    with pytest.raises(SimulationError):
        loopgain.read_ac(tmp_path / "absent.txt", 3)
