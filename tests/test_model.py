import subprocess

import numpy as np
import pytest

from measure import corners, model, sweep
from measure.spiceout import SimulationError

CASES = "tests/cases"


def test_vtoi_fit_known_line():
    # 300 uA/V from -2 uA, and a point beyond the control range that must not count
    vctrl = np.array([0.15, 0.2, 0.3, 0.45, 0.6])
    ictl = 300e-6 * vctrl - 2e-6
    ictl[-1] = 0.0
    g, i0 = model.vtoi_fit(vctrl, ictl, 0.15, 0.45)
    assert g == pytest.approx(300, rel=1e-9)
    assert i0 == pytest.approx(-2, rel=1e-9)


def test_vtoi_fit_refuses_a_falling_line_or_too_few_points():
    vctrl = np.array([0.15, 0.3, 0.45])
    with pytest.raises(SimulationError):
        model.vtoi_fit(vctrl, 150e-6 - 300e-6 * vctrl, 0.15, 0.45)
    with pytest.raises(SimulationError):
        model.vtoi_fit(vctrl, 300e-6 * vctrl, 0.2, 0.45)


def test_read_vtoi_known_missing_and_garbled(tmp_path):
    vctrl, ictl = model.read_vtoi(f"{CASES}/vtoi_dc.txt")
    assert model.vtoi_fit(vctrl, ictl, 0.15, 0.45)[0] == pytest.approx(290, rel=1e-6)
    with pytest.raises(SimulationError):
        model.read_vtoi(tmp_path / "vtoi.txt")
    (tmp_path / "vtoi.txt").write_text(" 1.5e-01 4.3e-05\n 1.75e-01 nan-ish\n")
    with pytest.raises(SimulationError):
        model.read_vtoi(tmp_path / "vtoi.txt")


def test_char_currents_known_and_equal_ripple():
    # 1 to 4: x from 0.25 to 1; xa + xb = 1.125, xa * xb = 0.25
    low, high = model.char_currents(1.0, 4.0)
    assert (low, high) == pytest.approx((1 / 0.82019, 1 / 0.30481), rel=1e-4)

    def bend(x):
        return (x - 1 / low) * (x - 1 / high) / x
    ends, middle = bend(0.25), bend(0.5)
    assert bend(1.0) == pytest.approx(ends, rel=1e-9)
    assert middle == pytest.approx(-ends, rel=1e-9)
    # half of the error of a line through the two ends, -(sqrt(x2) - sqrt(x1))**2 at the middle
    assert ends == pytest.approx(0.5 * 0.25, rel=1e-9)
    # a scale on the range scales the currents
    assert model.char_currents(44e-6, 176e-6) == pytest.approx((44e-6 * low, 44e-6 * high), rel=1e-9)


def test_char_currents_refuse_a_reversed_range():
    with pytest.raises(SimulationError):
        model.char_currents(4.0, 1.0)
    with pytest.raises(SimulationError):
        model.char_currents(-1.0, 4.0)


TAUS = {"tau_ctrl_ns": 18.5, "tau_band_ns": 4.25}
BANDS = [{"ceff_ff": 100.0 * (1 + band), "veff_v": 0.5, "t0_ns": 0.5 + 0.1 * band, "leg": 0.3} for band in range(4)]


def equation_mhz(control, g_ua_per_v=294.1, i0_ua=-1.0):
    current = 8 * (i0_ua + g_ua_per_v * np.asarray(control)) * 1e-6
    return [list(1e-6 / (5 * band["ceff_ff"] * 1e-15 * band["veff_v"] / current + band["t0_ns"] * 1e-9))
            for band in BANDS]


# settling figures as lines of the model's file, for files written without them
TAU_LINES = "tau_ctrl_ns = 15\ntau_band_ns = 8\n"


def without_taus(note):
    """The model's file of the known figures with its two time constants left out."""
    text = model.params_text(294.1, -1.0, BANDS, note, **TAUS)
    return "".join(line + "\n" for line in text.splitlines() if not line.startswith("tau_"))


def test_model_run_follows_its_equation(tmp_path):
    # band 0 at 0.15 V: I = 8 x 43.115 uA, T = 5 x 100 fF x 0.5 V / 344.92 uA + 0.5 ns = 1.2248 ns
    params = tmp_path / "p.txt"
    params.write_text(model.params_text(294.1, -1.0, BANDS, "known figures", **TAUS))
    found = model.run_model(params, tmp_path / "run", 0.15, 0.45, 3)
    assert found[0][0] == pytest.approx(816.45, rel=1e-4)
    assert np.ravel(found) == pytest.approx(np.ravel(equation_mhz([0.15, 0.30, 0.45])), rel=1e-5)


def test_model_run_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        model.run_model(tmp_path / "none.txt", tmp_path / "run", 0.15, 0.45, 3)
    params = tmp_path / "p.txt"
    params.write_text(model.params_text(294.1, -1.0, BANDS, "known figures", **TAUS) + "t0_b3_ns = 0.8 ns late\n")
    with pytest.raises(SimulationError):
        model.run_model(params, tmp_path / "run", 0.15, 0.45, 3)
    params.write_text("\n".join(model.params_text(294.1, -1.0, BANDS, "x", **TAUS).splitlines()[:-1]) + "\n")
    with pytest.raises(SimulationError):
        model.run_model(params, tmp_path / "run", 0.15, 0.45, 3)


def test_model_run_needs_both_time_constants(tmp_path):
    params = tmp_path / "p.txt"
    for taus in ("", "tau_ctrl_ns = 15\n", "tau_band_ns = 8\n", "tau_ctrl_ns = 15\ntau_band_ns = 0\n",
                 "tau_ctrl_ns = -15\ntau_band_ns = 8\n"):
        params.write_text(without_taus("known figures") + taus)
        with pytest.raises(SimulationError):
            model.run_model(params, tmp_path / "run", 0.15, 0.45, 3)


# SETTLING
STEP_BENCH = f"{CASES}/model_step_tb.sv"


def law_mhz(control, band, g_ua_per_v=294.1, i0_ua=-1.0):
    return equation_mhz([control], g_ua_per_v, i0_ua)[band][0]


def step_edges(tmp_path, taus=TAU_LINES):
    """Rising edges (s) of the step bench and the model's settled frequency at its end (MHz)."""
    params = tmp_path / "p.txt"
    params.write_text(without_taus("known figures") + taus)
    sim = tmp_path / "step.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(sim), str(model.MODEL), STEP_BENCH],
                           capture_output=True, text=True, timeout=60)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "-n", str(sim), f"+hagvco_params={params}"], capture_output=True, text=True,
                         timeout=60)
    assert ran.returncode == 0 and "FATAL" not in ran.stdout, ran.stdout
    rises = np.array([float(line.split()[1]) * 1e-12 for line in ran.stdout.splitlines() if line.startswith("edge ")])
    settled = [float(line.split()[1]) / 1e6 for line in ran.stdout.splitlines() if line.startswith("settled ")]
    return rises, settled[0]


def periods(rises):
    """(middle of each period, its frequency in MHz)."""
    return (rises[1:] + rises[:-1]) / 2, 1e-6 / np.diff(rises)


def crossing(mids, mhz, level, after):
    """The first time after `after` at which the per-period frequency passes level."""
    keep = mids > after
    mids, mhz = mids[keep], mhz[keep]
    side = np.sign(mhz - level)
    k = int(np.nonzero(side != side[0])[0][0])
    return mids[k - 1] + (level - mhz[k - 1]) / (mhz[k] - mhz[k - 1]) * (mids[k] - mids[k - 1])


def test_model_settles_after_a_control_step(tmp_path):
    rises, _ = step_edges(tmp_path)
    mids, mhz = periods(rises)
    # band 0 from 816.45 MHz (0.15 V) towards 1355.2 MHz (0.45 V) from 300 ns with tau_ctrl = 15 ns
    low, high = law_mhz(0.15, 0), law_mhz(0.45, 0)
    assert (low, high) == pytest.approx((816.45, 1355.2), rel=1e-4)
    assert mhz[mids < 300e-9][-1] == pytest.approx(low, rel=1e-4)
    assert crossing(mids, mhz, high - (high - low) / np.e, 300e-9) == pytest.approx(315e-9, abs=0.3e-9)
    # settled to 0.05% after 7.6 tau (114 ns), the figure the logic bench holds each window to
    assert mhz[(mids > 415e-9) & (mids < 600e-9)] == pytest.approx(high, rel=5e-4)
    # the edges over the first 100 ns: f(t) integrated, 135.52 less (1355.2 - 816.45) MHz x 15 ns
    # x (1 - exp(-100/15)), 8.07 edges fewer than a model that jumps
    edges = np.count_nonzero((rises > 300e-9) & (rises <= 400e-9))
    assert edges == pytest.approx(high * 0.1 - (high - low) * 15e-3 * (1 - np.exp(-100 / 15)), abs=1.0)


def test_model_settles_after_a_band_change(tmp_path):
    rises, _ = step_edges(tmp_path)
    mids, mhz = periods(rises)
    # band 0 to band 3 at 0.45 V from 600 ns, 1355.2 to 570.9 MHz with tau_band = 8 ns
    fast, slow = law_mhz(0.45, 0), law_mhz(0.45, 3)
    assert slow == pytest.approx(570.88, rel=1e-4)
    assert mhz[(mids > 500e-9) & (mids < 600e-9)] == pytest.approx(fast, rel=1e-4)
    assert crossing(mids, mhz, slow + (fast - slow) / np.e, 600e-9) == pytest.approx(608e-9, abs=0.3e-9)
    assert mhz[(mids > 662e-9) & (mids < 900e-9)] == pytest.approx(slow, rel=5e-4)


def test_model_settles_both_at_once(tmp_path):
    # at 900 ns the control falls to 0.15 V in band 3, then band 0 comes in at 0.15 V: two lags,
    # f = f(0.15, b0) - Dc exp(-t/15 ns) - Db exp(-t/8 ns)
    rises, settled = step_edges(tmp_path)
    mids, mhz = periods(rises)
    start, end = law_mhz(0.45, 3), law_mhz(0.15, 0)
    d_ctrl = law_mhz(0.15, 3) - start
    d_band = end - law_mhz(0.15, 3)
    after = mids[mids > 901e-9] - 900e-9
    expected = end - d_ctrl * np.exp(-after / 15e-9) - d_band * np.exp(-after / 8e-9)
    assert mhz[mids > 901e-9] == pytest.approx(expected, rel=5e-3)
    assert settled == pytest.approx(end, rel=1e-6)
    # the taus swapped would read far off at 20 ns
    swapped = end - d_ctrl * np.exp(-20 / 8) - d_band * np.exp(-20 / 15)
    at = np.argmin(np.abs(after - 20e-9))
    assert abs(mhz[mids > 901e-9][at] - swapped) > 0.02 * end


def test_sweep_reads_the_settled_law(tmp_path):
    # with slow settling (200 and 100 ns) the sweep still waits each point out
    params = tmp_path / "p.txt"
    params.write_text(without_taus("known figures") + "tau_ctrl_ns = 200\ntau_band_ns = 100\n")
    found = model.run_model(params, tmp_path / "run", 0.15, 0.45, 3)
    assert np.ravel(found) == pytest.approx(np.ravel(equation_mhz([0.15, 0.30, 0.45])), rel=1e-5)


def test_params_text_needs_every_band_figure():
    with pytest.raises(SimulationError):
        model.params_text(294.1, 0.0, BANDS[:3], "three bands", **TAUS)
    with pytest.raises(SimulationError):
        model.params_text(294.1, 0.0, BANDS[:3] + [{"ceff_ff": 1.0, "veff_v": 0.5}], "no t0", **TAUS)


def test_params_text_holds_the_settling_time_constants():
    rows = model.params_text(294.1, -1.0, BANDS, "known figures", **TAUS).splitlines()
    assert rows[:5] == ["# known figures", "g_ua_per_v = 294.1", "i0_ua = -1", "tau_ctrl_ns = 18.5",
                        "tau_band_ns = 4.25"]
    # swapped, they read swapped
    swapped = model.params_text(294.1, -1.0, BANDS, "x", tau_ctrl_ns=4.25, tau_band_ns=18.5).splitlines()
    assert swapped[3:5] == ["tau_ctrl_ns = 4.25", "tau_band_ns = 18.5"]
    for bad in (float("nan"), 0.0, -3.0):
        with pytest.raises(SimulationError):
            model.params_text(294.1, -1.0, BANDS, "x", tau_ctrl_ns=bad, tau_band_ns=4.25)
        with pytest.raises(SimulationError):
            model.params_text(294.1, -1.0, BANDS, "x", tau_ctrl_ns=18.5, tau_band_ns=bad)
    with pytest.raises(TypeError):
        model.params_text(294.1, -1.0, BANDS, "x")


def test_parse_sweep_needs_every_point_in_order():
    lines = [f"{band} {volts:.6f} {1e8 * (band + 1):.9e}" for band in range(4) for volts in (0.15, 0.45)]
    assert model.parse_sweep("\n".join(lines), 0.15, 0.45, 2)[3] == [400.0, 400.0]
    with pytest.raises(SimulationError):
        model.parse_sweep("\n".join(lines[:-1]), 0.15, 0.45, 2)
    with pytest.raises(SimulationError):
        model.parse_sweep("\n".join(lines[1:] + lines[:1]), 0.15, 0.45, 2)
    with pytest.raises(SimulationError):
        model.parse_sweep("\n".join(lines[:-1] + ["3 0.450000 fast"]), 0.15, 0.45, 2)


def test_model_error_worst_in_both_orders():
    transistors = [[500.0, 600.0], [400.0, 450.0]]
    high = [[510.0, 600.0], [400.0, 450.0 * 0.97]]
    assert model.model_error(high, transistors) == pytest.approx((3.0, 1, 1))
    low = [[500.0, 600.0 * 1.03], [396.0, 450.0]]
    assert model.model_error(low, transistors) == pytest.approx((3.0, 0, 1))
    # against the transistors, not the model: 10% high reads 10%, not 9.09%
    assert model.model_error([[110.0]], [[100.0]])[0] == pytest.approx(10.0)


def test_model_error_refuses_mismatched_or_empty_tables():
    with pytest.raises(SimulationError):
        model.model_error([[1.0, 2.0]], [[1.0, 2.0, 3.0]])
    with pytest.raises(SimulationError):
        model.model_error([[1.0]], [[0.0]])
    with pytest.raises(SimulationError):
        model.model_error([[np.nan]], [[1.0]])


def test_sweep_takes_the_newest_file_and_fails_without_one(tmp_path):
    import os
    runs = (tmp_path / "run", tmp_path / "sim")
    with pytest.raises(SimulationError):
        sweep.model_file("tt", runs)
    for age, run in enumerate(runs):
        (run / "tt").mkdir(parents=True)
        (run / "tt" / "hagvco_model.txt").write_text("# x\n")
        os.utime(run / "tt" / "hagvco_model.txt", (1e9 + age, 1e9 + age))
    assert sweep.model_file("tt", runs) == runs[1] / "tt" / "hagvco_model.txt"
    os.utime(runs[0] / "tt" / "hagvco_model.txt", (2e9, 2e9))
    assert sweep.model_file("tt", runs) == runs[0] / "tt" / "hagvco_model.txt"
    with pytest.raises(SimulationError):
        sweep.model_file("ss_cold", runs)


def test_sweep_csv_rows_are_control_points():
    text = sweep.csv_text([[500.0, 600.0, 700.0], [400.0, 450.0, 500.0]], 0.15, 0.45)
    assert text.splitlines() == ["vctrl_v,f_b0_mhz,f_b1_mhz", "0.1500,500.0000,400.0000",
                                 "0.3000,600.0000,450.0000", "0.4500,700.0000,500.0000"]


def test_corner_copy_names_its_source_and_needs_a_commit():
    text = corners.copied("# tune bench at tt, commit abc1234\ng_ua_per_v = 288\n", "run/tt/hagvco_model.txt")
    assert text.splitlines()[0] == ("# generated by measure/corners.py from run/tt/hagvco_model.txt; "
                                    "tune bench at tt, commit abc1234")
    assert text.splitlines()[1] == "g_ua_per_v = 288"
    with pytest.raises(SimulationError):
        corners.copied("g_ua_per_v = 288\n", "run/tt/hagvco_model.txt")
    # every figure of the file, the settling time constants too
    text = model.params_text(294.1, -1.0, BANDS, "tune bench at ss_hot, commit abc1234", **TAUS)
    copy = corners.copied(text, "run/ss_hot/hagvco_model.txt").splitlines()
    assert copy[1:] == text.splitlines()[1:] and "tau_band_ns = 4.25" in copy
