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
