from pathlib import Path

import numpy as np
import pytest

from measure import edges, post, power, tune
from measure.spiceout import SimulationError, read_table


def clock(segments, stop, vsup=1.2, step=2e-12, duty=0.5):
    """A clock at OUT whose frequency steps: segments lists (start time, Hz); phase stays continuous."""
    time = np.arange(0.0, stop, step)
    rate = np.zeros_like(time)
    for start, hertz in segments:
        rate[time >= start] = hertz
    phase = np.cumsum(rate) * step
    volts = vsup * (np.mod(phase, 1.0) < duty)
    return time, volts.astype(float)


def write(path, *columns):
    """A wrdata table: the time repeated before each vector."""
    time = columns[0]
    rows = np.column_stack([part for vector in columns[1:] for part in (time, vector)])
    np.savetxt(path, rows, fmt="%.10e")


def func_plates(folder, time, low=0):
    """U plates 0.6 +- 0.4 V, one of them (low) +- 0.45 V; T plates 0 +- 10 mV, one 5 mV higher."""
    wave = np.sin(2 * np.pi * 500e6 * time)
    us = [0.6 + (0.45 if k == low else 0.4) * wave for k in range(post.PLATES)]
    ts = [0.01 * wave + (0.005 if k == post.PLATES - 1 - low else 0.0) for k in range(post.PLATES)]
    np.savetxt(folder / "func_plates.txt", np.column_stack([time, *us, *ts]), fmt="%.10e")


def test_func_known(tmp_path):
    time, out = clock([(0, 0), (post.EN_RISE, 500e6)], 330e-9, duty=0.45)
    supply = np.where(time < post.EN_RISE, -50e-6, -1e-3)
    write(tmp_path / "func.txt", time, out, supply)
    func_plates(tmp_path, time)
    found = post.func(tmp_path, 1.2)
    assert found["f_mhz"] == pytest.approx(500, rel=1e-3)
    assert found["duty_pct"] == pytest.approx(45, abs=0.2)
    assert found["swing_pct"] == pytest.approx(100)
    assert found["standby_ua"] == pytest.approx(50)
    assert found["u_min_v"] == pytest.approx(0.15, abs=1e-3)
    assert found["u_max_v"] == pytest.approx(1.05, abs=1e-3)
    assert found["u_mean_v"] == pytest.approx(0.6, abs=1e-3)
    assert found["t_max_v"] == pytest.approx(0.015, abs=1e-3)
    assert found["t_mean_spread_mv"] == pytest.approx(5, abs=0.2)


def test_func_plates_worst_in_both_orders(tmp_path):
    time, out = clock([(0, 0), (post.EN_RISE, 500e6)], 330e-9)
    write(tmp_path / "func.txt", time, out, np.full_like(time, -1e-3))
    for low in (0, post.PLATES - 1):
        func_plates(tmp_path, time, low)
        found = post.func(tmp_path, 1.2)
        assert found["u_min_v"] == pytest.approx(0.15, abs=1e-3)
        assert found["t_max_v"] == pytest.approx(0.015, abs=1e-3)


def test_func_missing_and_garbled(tmp_path):
    with pytest.raises(SimulationError):
        post.func(tmp_path, 1.2)
    (tmp_path / "func.txt").write_text("0.0 0.0 0.0 1.2\n1e-12 0.1 1e-12 oops\n")
    with pytest.raises(SimulationError):
        post.func(tmp_path, 1.2)
    # a whole func.txt without the plates' table
    time, out = clock([(0, 0), (post.EN_RISE, 500e6)], 330e-9)
    write(tmp_path / "func.txt", time, out, np.full_like(time, -1e-3))
    with pytest.raises(SimulationError):
        post.func(tmp_path, 1.2)


def test_settle_single_period_error(tmp_path):
    # lo: 2% low until 210 ns, then right; hi: settled at once. The error is that of one late period.
    for case, late in (("lo", 0.98), ("hi", 1.0)):
        time, out = clock([(0, 0), (post.EN_RISE, 400e6 * late), (230e-9, 400e6)], 620e-9)
        write(tmp_path / f"settle_{case}.txt", time, out)
    found = post.settle(tmp_path, 1.2)
    assert 1.5 < found["err_lo_pct"] <= 2.1
    assert found["err_hi_pct"] < 0.1
    assert found["f_lo_mhz"] == pytest.approx(400, rel=1e-3)


def test_settle_slow_tail_is_not_averaged_away(tmp_path):
    # band 3 at 200 MHz, 1.5% low 200 ns after EN and settling with 40 ns: a mean over 8 periods
    # from there reads about 0.86%; the first whole period after 200 ns reads about 1.25%
    def tail(start):
        return 200e6 * (1 - 0.015 * np.exp(-(start - post.EN_RISE - post.SETTLE_AT) / 40e-9))
    steps = np.arange(post.EN_RISE, 620e-9, 0.5e-9)
    segments = [(0, 0)] + [(start, tail(start)) for start in steps]
    for case in ("lo", "hi"):
        time, out = clock(segments, 620e-9)
        write(tmp_path / f"settle_{case}.txt", time, out)
    found = post.settle(tmp_path, 1.2)
    assert 1.15 < found["err_lo_pct"] < 1.55
    assert found["ripple_lo_pct"] < 0.1
    # the same input through a mean over the 8 periods from 200 ns passes the 1% row
    rises = edges.crossings(time, out, 0.6)
    first = rises[rises >= post.EN_RISE + post.SETTLE_AT][:9]
    mean_error = 100 * (1 - edges.frequency(first) / edges.frequency(rises[-17:]))
    assert 0.7 < mean_error < 1.0


def supply_case(folder, band, hertz, rails, drives, stop=180e-9):
    # the supply deck's runs start running at t = 0
    for volts, value, rail, drive in zip((1.08, 1.20, 1.32), hertz, rails, drives):
        time, out = clock([(0, value)], stop, vsup=volts)
        write(folder / f"supply_b{band}_{volts:.2f}.txt", time, out, np.full_like(time, rail),
              np.full_like(time, drive))


def test_supply_worst_in_both_orders(tmp_path):
    supply_case(tmp_path, 0, (1.00e9, 1.01e9, 1.02e9), (1.0, 1.0005, 1.001), (0.3, 0.3, 0.3003))
    supply_case(tmp_path, 3, (0.51e9, 0.50e9, 0.50e9), (1.001, 1.0, 1.0), (0.3, 0.3, 0.3))
    found = post.supply(tmp_path, 1.2)
    assert found["dfs_b0_pct"] == pytest.approx(2.0, rel=0.01)
    assert found["dfs_b3_pct"] == pytest.approx(100 * 0.01 / 0.50333, rel=0.01)
    # a rising rail slows the ring, a rising control current speeds it
    assert found["rail_move_b0_mv"] == pytest.approx(1.0, rel=1e-6)
    assert found["split_rail_b0_pct"] == pytest.approx(-0.1, rel=1e-6)
    assert found["split_ictl_b0_pct"] == pytest.approx(0.1, rel=1e-6)
    assert found["split_rest_b0_pct"] == pytest.approx(2.0, rel=0.01)
    assert found["split_rail_b3_pct"] == pytest.approx(100 * 0.001 / 1.001, rel=1e-6)


def test_supply_missing_or_short_fails(tmp_path):
    supply_case(tmp_path, 0, (1e9, 1e9, 1e9), (1, 1, 1), (0.3, 0.3, 0.3))
    with pytest.raises(SimulationError):
        post.supply(tmp_path, 1.2)
    supply_case(tmp_path, 3, (1e9, 1e9, 1e9), (1, 1, 1), (0.3, 0.3, 0.3), stop=85e-9)
    with pytest.raises(SimulationError):
        post.supply(tmp_path, 1.2)


# four straight bands, MHz at the five control points
KNOWN_BANDS = [[700 + 200 * k for k in range(5)], [500 + 120 * k for k in range(5)],
               [380 + 90 * k for k in range(5)], [300 + 70 * k for k in range(5)]]


def run_clock(steps, mhz, vsup=1.2, step=2e-12):
    """OUT over a run's schedule, each point at its frequency from its step on."""
    return clock([(point.start, 1e6 * value) for point, value in zip(steps, mhz)], steps[-1].end, vsup, step)


def floors(steps, process):
    return [tune.floor_mhz(point.band, point.volts, process) for point in steps]


# the corner's whole run at each point's own floor, the slowest frequency its window must hold, and
# 30% faster, for each process's floors; then one point below its floor, which must fail
@pytest.mark.parametrize("process, scale", [("tt", 1.0), ("tt", 1.3), ("ss", 1.0), ("ff", 1.0)])
def test_tune_run_known(process, scale):
    points = tune.tune_points(sample=False)
    steps = tune.plan(points, process)
    want = [scale * value for value in floors(steps, process)]
    time, out = run_clock(steps, want)
    found = tune.point_windows(tune.rising_edges(time, out, 1.2), steps)
    assert [tune.edges.frequency(window) / 1e6 for window in found] == pytest.approx(want, rel=1e-3)
    # every window begins after its settling and ends inside its point
    for point, window in zip(steps, found):
        assert window[0] >= point.start + point.settle and window[-1] <= point.end


@pytest.mark.parametrize("slow", [3, 19])
def test_tune_run_below_a_floor_fails(slow):
    points = tune.tune_points(sample=False)
    steps = tune.plan(points, "tt")
    want = floors(steps, "tt")
    want[slow] *= 0.85
    time, out = run_clock(steps, want)
    with pytest.raises(SimulationError):
        tune.point_windows(tune.rising_edges(time, out, 1.2), steps)


def test_tune_run_order_is_a_snake():
    points = tune.tune_points(sample=False)
    assert [band for band, _ in points] == [0, 1, 2, 3, 3, 2, 1, 0] * 2 + [0, 1, 2, 3]
    assert [volts for _, volts in points[::4]] == list(tune.CONTROL)
    kinds = [point.kind for point in tune.plan(points, "tt")]
    assert kinds.count("start") == 1 and kinds.count("control") == 4 and kinds.count("band") == 15
    # a sample: every band's ends, bands 1 and 2 at every point; two steps move both
    sample = tune.tune_points(sample=True)
    assert sample == [(0, 0.15), (1, 0.15), (2, 0.15), (3, 0.15), (2, 0.225), (1, 0.225), (1, 0.30),
                      (2, 0.30), (2, 0.375), (1, 0.375), (0, 0.45), (1, 0.45), (2, 0.45), (3, 0.45)]
    assert [point.kind for point in tune.plan(sample, "tt")].count("both") == 2
    bands, measured = tune.tabulate(sample, range(len(sample)))
    assert measured == [(0, 4), (0, 1, 2, 3, 4), (0, 1, 2, 3, 4), (0, 4)]
    assert bands[3] == [3, 13] and bands[1] == [1, 5, 6, 9, 11]


def test_tune_run_settles_each_kind_of_step():
    steps = tune.plan([(0, 0.15), (1, 0.15), (1, 0.225), (2, 0.30)], "tt")
    assert [point.kind for point in steps] == ["start", "band", "control", "both"]
    settles = tune.SETTLES["tt"]
    assert [point.settle for point in steps] == [settles["start"], settles["band"], settles["control"],
                                                 settles["control"]]
    # a point lasts its settling (at least 8 periods), then 9 periods, at its floor
    period = 1e-6 / tune.floor_mhz(1, 0.15, "tt")
    assert steps[1].end - steps[1].start == pytest.approx(max(settles["band"], 8 * period) + 9 * period)
    # the slow process settles longer; every settling keeps the least of 40 ns, control steps 80 ns
    for kind in ("start", "control", "band"):
        assert tune.SETTLES["ss"][kind] >= settles[kind]
    for process in tune.SETTLES.values():
        assert process["band"] >= 40e-9 and process["control"] >= 80e-9 and process["both"] == process["control"]
    assert steps[2].start == steps[1].end
    with pytest.raises(ValueError):
        tune.plan([(0, 0.15), (0, 0.15)], "tt")
    with pytest.raises(ValueError):
        tune.plan([(4, 0.15)], "tt")
    with pytest.raises(ValueError):
        tune.plan([], "tt")


def test_floors_by_process():
    assert tune.floor_mhz(3, 0.15, "ss") == pytest.approx(149.0)
    assert tune.floor_mhz(3, 0.45, "ss") == pytest.approx(149.0 * 1.8)
    assert tune.floor_mhz(0, 0.30, "tt") == pytest.approx(463.0 * 1.4)
    for band in range(tune.BANDS):
        assert tune.FLOOR_MHZ["ss"][band] < tune.FLOOR_MHZ["tt"][band] < tune.FLOOR_MHZ["ff"][band]
    assert tune.process_of({"SIGNOFF_PROCESS": "ff"}) == "ff"
    for environ in ({}, {"SIGNOFF_PROCESS": "sf"}):
        with pytest.raises(SimulationError):
            tune.process_of(environ)


def pwl_at(source, time, vsup=1.2):
    """Value of a PWL source line at time (s)."""
    words = source[source.index("pwl(") + 4:source.rindex(")")].split()
    value = lambda word: vsup * float(word[6:-1]) if word.startswith("{vsup*") else float(word)
    at = [float(word.rstrip("n")) * (1e-9 if word.endswith("n") else 1) for word in words[::2]]
    assert all(np.diff(at) > 0)
    return float(np.interp(time, at, [value(word) for word in words[1::2]]))


def test_tune_run_sources_follow_the_points():
    points = tune.tune_points(sample=True)
    steps = tune.plan(points, "ss")
    lines = tune.run_lines(steps)
    assert lines[0] == f".param tstop={steps[-1].end * 1e9:.4f}n"
    control, bit0, bit1 = lines[1:]
    assert control.startswith("vctl vctrl_src 0 pwl(0 0.15 ")
    assert bit0.startswith("vb0 b0_src 0 pwl(") and bit1.startswith("vb1 b1_src 0 pwl(")
    for point in steps:
        for at in (point.start + 2e-9, point.end - 1e-12):
            assert pwl_at(control, at) == pytest.approx(point.volts)
            assert pwl_at(bit0, at) == pytest.approx(1.2 * (point.band & 1))
            assert pwl_at(bit1, at) == pytest.approx(1.2 * (point.band >> 1))


def test_one_run_needs_signoffs_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SimulationError):
        tune.one_run([(band, 0.30) for band in range(4)])


def test_tune_run_deck_and_its_table(tmp_path):
    (tmp_path / "body.sp").write_text("* body\n")
    points = [(band, 0.30) for band in range(4)]
    deck, steps = tune.write_run(tmp_path / "run", Path("header.spice"), Path("cells.spice"), points, "tt",
                                 body=(tmp_path / "body.sp").read_text())
    text = deck.read_text().splitlines()
    assert text[1:4] == ['.include "header.spice"', '.include "cells.spice"', "* body"]
    assert text[-5:-1] == tune.run_lines(steps) and text[-1] == ".end"
    want = [1.2 * value for value in floors(steps, "tt")]
    time, out = run_clock(steps, want)
    write(deck.parent / tune.TUNE_TABLE, time, out, np.zeros_like(time))
    assert tune.read_run(deck, steps, 1.2) == pytest.approx(want, rel=1e-3)
    (deck.parent / tune.TUNE_TABLE).write_text("0 1 0 0\n1e-9 garbled 1e-9 0\n")
    with pytest.raises(SimulationError):
        tune.read_run(deck, steps, 1.2)
    (deck.parent / tune.TUNE_TABLE).unlink()
    with pytest.raises(SimulationError):
        tune.read_run(deck, steps, 1.2)


def test_fixed_part_known_and_scale_free():
    # 1/f = a/I + b with a = 20 ns uA and b = 0.9 ns, I from 40 to 120 uA
    current = np.array([40.0, 60.0, 80.0, 100.0, 120.0])
    mhz = 1e3 / (20.0 / current + 0.9)
    assert tune.fixed_part_ns(mhz, current) == pytest.approx(0.9, rel=1e-9)
    # any proportional drive gives the same b: a voltage on 3.4 kohm
    assert tune.fixed_part_ns(mhz, current * 3.4e-3) == pytest.approx(0.9, rel=1e-9)
    # a line through the origin has no fixed part; a negative one is read as negative
    assert tune.fixed_part_ns(1e3 / (20.0 / current), current) == pytest.approx(0.0, abs=1e-9)
    assert tune.fixed_part_ns(1e3 / (20.0 / current - 0.1), current) == pytest.approx(-0.1, rel=1e-6)


def test_fixed_part_rejects_a_reversed_drive():
    current = np.array([40.0, 60.0, 80.0, 100.0, 120.0])
    with pytest.raises(SimulationError):
        tune.fixed_part_ns(1e3 / (20.0 / current + 0.9), -current)
    with pytest.raises(ValueError):
        tune.fixed_part_ns([500.0, 600.0], [40.0, 60.0])


def test_tune_figures_of_known_table():
    found = tune.figures_of(KNOWN_BANDS)
    assert found["f_b2_v3_mhz"] == 650
    assert found["f_lo_mhz"] == 300 and found["f_hi_mhz"] == 1500
    assert found["overlap_01_pct"] == pytest.approx(100 * (980 - 700) / 480)
    assert found["lin_b1_pct"] == pytest.approx(0, abs=1e-9)


def test_tune_sample_runs_the_outer_bands_at_their_ends():
    assert tune.points_of(0, sample=True) == (0, 4) and tune.points_of(3, sample=True) == (0, 4)
    assert tune.points_of(1, sample=True) == tune.points_of(0, sample=False) == (0, 1, 2, 3, 4)
    measured = [tune.points_of(band, sample=True) for band in range(4)]
    bands = [[points[k] for k in indices] for points, indices in zip(KNOWN_BANDS, measured)]
    found = tune.figures_of(bands, measured)
    full = tune.figures_of(KNOWN_BANDS)
    for name in ("f_lo_mhz", "f_hi_mhz", "overlap_01_pct", "overlap_12_pct", "overlap_23_pct",
                 "lin_b1_pct", "lin_b2_pct", "f_b0_v4_mhz", "f_b3_v0_mhz"):
        assert found[name] == full[name]
    assert "lin_b0_pct" not in found and "lin_b3_pct" not in found and "f_b0_v2_mhz" not in found
    assert tune.table(bands, measured).splitlines()[1].split() == ["0", "700.0", "-", "-", "-", "1500.0"]
    with pytest.raises(ValueError):
        tune.figures_of(bands, [tuple(range(5))] * 4)


def test_tune_table_rows_are_bands():
    lines = tune.table(KNOWN_BANDS).splitlines()
    assert len(lines) == 5 and "0.150 V" in lines[0] and "0.450 V" in lines[0]
    assert lines[1].split() == ["0", "700.0", "900.0", "1100.0", "1300.0", "1500.0"]
    assert lines[4].split()[1] == "300.0"


def step_edges(points, fine=0.5e-12):
    """Rising edges of a clock whose frequency settles exponentially after each step: points lists
    (step time, final Hz, time constant) in order; the first point holds from 0."""
    stop = points[-1][0] + 300e-9
    time = np.arange(0.0, stop, fine)
    rate = np.full_like(time, points[0][1])
    for (at, final, tau), (_, before, _) in zip(points[1:], points):
        after = time >= at
        rate[after] = final + (before - final) * np.exp(-(time[after] - at) / tau)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * fine)]) + 0.25
    return np.interp(np.arange(1, np.floor(phase[-1])), phase, time)


# a first-order step reads its own time constant, rising or falling; a factor of 2 or a step read
# against the wrong end fails these bounds
@pytest.mark.parametrize("before, final", [(500e6, 650e6), (650e6, 500e6), (430e6, 590e6)])
@pytest.mark.parametrize("tau", [6e-9, 15e-9])
def test_time_constant_known(before, final, tau):
    rises = step_edges([(0.0, before, 0.0), (100e-9, final, tau)])
    found = tune.time_constant(rises, 100e-9, before, final, rises[-17:])
    assert found == pytest.approx(tau, rel=0.02)
    # to 0.05% of the final frequency: tau x ln(|step| / 0.05% of final)
    settle = tune.settling_time(rises, 100e-9, before, final, 5e-4 * final, rises[-1])
    assert settle == pytest.approx(tau * np.log(abs(final - before) / (5e-4 * final)), rel=0.02)


def test_time_constant_of_a_step_within_one_period():
    # a step that settles in much less than a period reads at most the middle of the first whole
    # period after it, never negative
    rises = step_edges([(0.0, 500e6, 0.0), (100e-9, 600e6, 1e-12)])
    found = tune.time_constant(rises, 100e-9, 500e6, 600e6, rises[-17:])
    first = rises[rises >= 100e-9][0]
    assert 0 < found * np.log(100) <= first + 0.5 / 600e6 - 100e-9


def test_time_constant_unreadable_steps_fail():
    rises = step_edges([(0.0, 500e6, 0.0), (100e-9, 600e6, 20e-9)])
    window = rises[-17:]
    assert tune.time_constant(rises, 100e-9, 500e6, 600e6, window) == pytest.approx(20e-9, rel=0.02)
    # no step
    with pytest.raises(SimulationError):
        tune.time_constant(rises, 100e-9, 600e6, 600e6, window)
    # a record that ends before the step has settled to 1% (92 ns)
    with pytest.raises(SimulationError):
        tune.time_constant(rises, 100e-9, 500e6, 600e6, rises[(rises > 150e-9) & (rises < 180e-9)])
    # a window that begins before the step is within 1%: its frequency is no settled one
    with pytest.raises(SimulationError):
        tune.time_constant(rises, 100e-9, 500e6, 600e6, rises[(rises > 160e-9)])
    # no edges after the step
    with pytest.raises(SimulationError):
        tune.time_constant(rises[rises < 100e-9], 100e-9, 500e6, 600e6, window)
    # a frequency that is no number
    with pytest.raises(SimulationError):
        tune.time_constant(rises, 100e-9, float("nan"), 600e6, window)


@pytest.mark.parametrize("values", [[("band", 2.0), ("control", 9.0), ("band", 5.0), ("control", 3.0)],
                                    [("band", 5.0), ("control", 3.0), ("band", 2.0), ("control", 9.0)]])
def test_slowest_step_of_a_kind_in_both_orders(values):
    assert tune.slowest(values, "band") == 5.0 and tune.slowest(values, "control") == 9.0
    with pytest.raises(SimulationError):
        tune.slowest(values, "both")


@pytest.mark.parametrize("taus", [(4e-9, 9e-9, 12e-9), (9e-9, 4e-9, 6e-9)])
def test_settling_figures_of_a_run(taus):
    # start at band 0, a band change, a control step, a second band change: the slowest of each kind
    points = [(0, 0.15), (1, 0.15), (1, 0.225), (0, 0.225)]
    settles = {"start": 80e-9, "band": 150e-9, "control": 150e-9, "both": 150e-9}
    steps = tune.plan(points, "tt", settles, 16)
    mhz = [590.0, 430.0, 550.0, 740.0]
    rises = step_edges([(0.0, mhz[0] * 1e6, 0.0)] + [(step.start, value * 1e6, tau)
                                                     for step, value, tau in zip(steps[1:], mhz[1:], taus)])
    found = tune.point_windows(rises, steps, 16)
    assert [tune.edges.frequency(window) / 1e6 for window in found] == pytest.approx(mhz, rel=2e-4)
    figures = tune.settling_figures(rises, steps, found)
    assert figures["tau_band_ns"] == pytest.approx(1e9 * max(taus[0], taus[2]), rel=0.03)
    assert figures["tau_ctrl_ns"] == pytest.approx(1e9 * taus[1], rel=0.03)
    # a run with no band change cannot give a band change's time constant
    with pytest.raises(SimulationError):
        tune.settling_figures(rises, steps[:1] + steps[2:3], [found[0], found[2]])


@pytest.mark.parametrize("before, final", [(500e6, 650e6), (650e6, 500e6)])
def test_settling_bench_reads_a_known_step(before, final):
    # 20 ns: within 0.05% of the final frequency after 20 ns x ln(|step| / 0.05% of final)
    steps = tune.plan([(1, 0.15), (1, 0.225)], "tt", tune.LONG_SETTLES, tune.LONG_PERIODS)
    rises = step_edges([(0.0, before, 0.0), (steps[1].start, final, 20e-9)])
    window = tune.point_windows(rises, steps, tune.LONG_PERIODS)[1]
    settle = tune.within_time(rises, steps[1].start, before, final, window)
    assert settle == pytest.approx(20e-9 * np.log(abs(final - before) / (5e-4 * final)), rel=0.02)
    assert tune.within_pair(rises, steps[1].start, before, final, window) == pytest.approx(settle, rel=0.02)
    # one edge 1 ps late 150 ns after the step moves two single periods by about 0.06%, and
    # their pair not at all
    late = rises.copy()
    late[np.searchsorted(late, steps[1].start + 150e-9)] += 1e-12
    assert tune.within_time(late, steps[1].start, before, final, window) > 149e-9
    assert tune.within_pair(late, steps[1].start, before, final, window) == pytest.approx(settle, rel=0.02)
    # the window that tune reads 100 ns after the step, 8 periods within 100 to 125 ns of it: the
    # step's error over that span, -0.155 to -0.045% rising, +0.2 to +0.06% falling
    error = tune.window_error_pct(rises, steps[1], final, 100e-9)
    want = 100 * (before - final) / final * np.exp(-np.array([100e-9, 125e-9]) / 20e-9)
    assert min(want) <= error <= max(want)


@pytest.mark.parametrize("values", [[("band", -0.02), ("band", 0.01), ("control", 0.03)],
                                    [("control", 0.03), ("band", 0.01), ("band", -0.02)]])
def test_largest_error_keeps_its_sign_in_both_orders(values):
    assert tune.largest(values, "band") == -0.02 and tune.largest(values, "control") == 0.03
    with pytest.raises(SimulationError):
        tune.largest(values, "start")


def test_tabulate_refuses_off_grid_or_repeated_points():
    with pytest.raises(ValueError):
        tune.tabulate([(0, 0.15), (0, 0.20)], [500.0, 600.0])
    with pytest.raises(ValueError):
        tune.tabulate([(0, 0.15), (1, 0.15), (0, 0.15)], [500.0, 400.0, 500.0])


def test_characterisation_points_at_their_own_floors():
    # G = 300 uA/V from I0 = 0: 60 uA is 0.20 V, 120 uA 0.40 V
    steps = tune.char_steps(3, (60e-6, 120e-6), (300.0, 0.0), "tt")
    assert [step.volts for step in steps] == pytest.approx([0.20, 0.40])
    periods = [1e-6 / tune.floor_mhz(3, volts, "tt") for volts in (0.20, 0.40)]
    lengths = [max(tune.CHAR_SETTLE, 8 * period) + 9 * period for period in periods]
    assert [step.end - step.start for step in steps] == pytest.approx(lengths)
    assert lengths[1] < lengths[0] and steps[1].start == steps[0].end
    source = tune.char_source((60e-6, 120e-6), steps)
    assert source.startswith("ICHAR 0 ictl pwl(0 6e-05 ") and source.endswith(" 0.00012)")


def test_power_band_choice_both_orders():
    assert power.choose_band([1500, 1100, 900, 700]) == 2
    assert power.choose_band([700, 900, 1100, 1500]) == 3
    with pytest.raises(SimulationError):
        power.choose_band([700, 600, 500, 400])


def test_power_interpolation_known_curves_in_both_orders():
    line = lambda x: 200 + 2000 * x
    points = [(x, line(x)) for x in (0.30, 0.375, 0.45)]
    assert power.interpolate(points) == pytest.approx(0.30, abs=1e-4)
    assert power.interpolate(points[::-1]) == pytest.approx(0.30, abs=1e-4)
    bent = lambda x: 1500 * x + 1250 * x * x          # 800 MHz at 0.4 V
    assert power.interpolate([(x, bent(x)) for x in (0.45, 0.30, 0.375)]) == pytest.approx(0.4, abs=1e-4)
    # a confirming point nearer the target takes the place of the farthest one
    assert power.interpolate([(x, bent(x)) for x in (0.30, 0.375, 0.45, 0.41)]) == pytest.approx(0.4, abs=1e-4)


def test_power_interpolation_refuses_falling_or_short_bands():
    with pytest.raises(SimulationError):
        power.interpolate([(0.30, 900), (0.375, 850), (0.45, 800)])
    with pytest.raises(SimulationError):
        power.interpolate([(0.30, 500), (0.375, 550), (0.45, 600)])


class CurveRunner:
    """Stands in for power.Runner: band b runs at tops[b] * control / 0.45 MHz; records each run."""

    def __init__(self, tops):
        self.tops, self.runs = tops, []

    def mhz(self, band, control):
        return self.tops[band] * control / 0.45

    def staircases(self, cases):
        self.runs += [band for band, _ in cases]
        return [[self.mhz(band, control) for control in controls] for band, controls in cases]

    def point(self, band, control):
        self.runs.append(band)
        return (self.mhz(band, control), 1.0), None


def test_power_search_runs_band_0_only_when_needed():
    runner = CurveRunner([1500, 1250, 1000, 750])
    band, control, mhz, _, _ = power.search(runner)
    assert band == 2 and control == pytest.approx(0.36, abs=1e-4) and mhz == pytest.approx(800, rel=1e-3)
    assert 0 not in runner.runs
    runner = CurveRunner([900, 790, 700, 600])
    band, control, _, _, _ = power.search(runner)
    assert band == 0 and control == pytest.approx(0.40, abs=1e-4) and 0 in runner.runs
    with pytest.raises(SimulationError):
        power.search(CurveRunner([790, 700, 600, 500]))


def test_read_table_counts_columns(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("0 1 0 2\n1 1 1 2\n")
    assert read_table(path, 3).shape == (2, 3)
    with pytest.raises(SimulationError):
        read_table(path, 2)


# a ring with C_eff = 100 fF, V_eff = 1.2 V, T0 = 0.3 ns and a 1:1 leg, on 1.0 V with 4:1 starvers:
# a = 5 x 100 fF x 1.2 V / 4 = 150 fC; at 45 uA T = 3.6333 ns (275.23 MHz), at 140 uA T = 1.3714 ns
# (729.17 MHz); the ring draws 5 x 100 fF x 1 V x f plus the leg: 182.6 and 504.6 uA
RING_CASE = ([275.229, 729.167], [182.615e-6, 504.583e-6])
RING_BIAS = (45e-6, 140e-6)


def test_characterise_known_ring():
    found = tune.characterise(*RING_CASE, RING_BIAS, ratio=4)
    assert found["a_fc"] == pytest.approx(150, rel=1e-3)
    assert found["t0_ns"] == pytest.approx(0.3, rel=1e-3)
    assert found["ceff_ff"] == pytest.approx(100, rel=1e-3)
    assert found["veff_v"] == pytest.approx(1.2, rel=1e-3)
    assert found["leg"] == pytest.approx(1.0, rel=1e-3)


def test_characterise_points_in_either_order():
    (f1, f2), (i1, i2) = RING_CASE
    swapped = tune.characterise([f2, f1], [i2, i1], bias=RING_BIAS[::-1], ratio=4)
    assert swapped == pytest.approx(tune.characterise(*RING_CASE, RING_BIAS, ratio=4), rel=1e-9)


def test_characterise_refuses_a_ring_that_slows_with_current():
    (f1, f2), currents = RING_CASE
    with pytest.raises(SimulationError):
        tune.characterise([f2, f1], currents, RING_BIAS)
    with pytest.raises(SimulationError):
        tune.characterise([f1, f2], [-1e-6, 5e-4], RING_BIAS)


def test_band_names():
    assert tune.band_name("t0_ns", 2) == "t0_b2_ns"
    assert tune.band_name("leg", 3) == "leg_b3"


def test_ring_wire_from_the_top(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt top A\nXWro RO VSS cparasitic c=1.5f   ; note\n.ends\n")
    assert tune.ring_wire(top) == "XWro ro 0 cparasitic c=1.5f"
    top.write_text(".subckt top A\n.ends\n")
    with pytest.raises(SimulationError):
        tune.ring_wire(top)
    assert " ro 0 cparasitic c=" in tune.ring_wire()


# THE LAW'S MEASURED TERMS
RING_PROBE = Path("tests/cases/ring_probe.spice")


def ring_case(edit=None):
    text = RING_PROBE.read_text()
    return tune.subcircuit(edit(text) if edit else text, "ring")


def test_ring_netlist_read_known():
    ports, devices = ring_case()
    assert ports == ["vring", "vss", "ictl", "b0", "b1", "ro"]
    starver = [d for d in devices if d.name == "xf3"][0]
    # continuation joined, names in lower case, the subcircuit before it not read
    assert starver.nodes == ["vring", "vbp", "p3", "vring"] and starver.params["ps"] == "5.38e-06"
    assert len(devices) == 33 and not any(d.name.startswith("cw") for d in devices)


def test_ring_netlist_without_the_cell_fails():
    with pytest.raises(SimulationError):
        ring_case(lambda text: text.replace(".subckt ring", ".subckt rung"))
    with pytest.raises(SimulationError):
        ring_case(lambda text: text.replace(".ends ring", ""))


def test_starver_probes_known():
    assert tune.starver_probes(*ring_case()) == [
        "v(xdut.vring)", "v(xdut.xring.n3)", "v(xdut.xring.p3)", "@n.xdut.xring.xf3.nsg13_lv_pmos[vdss]"]
    # the ring's instance and its rail net, from the top
    assert tune.ring_instance() == ("xring", "vring")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("XF3 VRING vbp p3", "XF3 VRING vbp p33"),          # drain renamed
    lambda text: text.replace("XF29 n3 n2 p3", "XF29 a_12_34# n2 p3"),             # stage node renamed
    lambda text: text.replace("XF3 VRING", "XF3b VRING vbp p3 VRING sg13_lv_pmos w=5u l=0.3u\nXF3 VRING"),
], ids=["no drain", "no stage node", "two starvers"])
def test_starver_probes_fail_on_a_changed_ring(edit):
    with pytest.raises(SimulationError):
        tune.starver_probes(*ring_case(edit))


def test_ring_instance_missing_fails(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt top A\nXreg VDD VSS VREF VRING IBIAS ringreg\n.ends\n")
    with pytest.raises(SimulationError):
        tune.ring_instance(top)


def test_band_mims_known():
    bit0, bit1 = tune.band_mims(*ring_case())
    assert sorted(bit0) == [("6u", "6u", 1.0)] * 5
    assert sorted(bit1) == [("6u", "6u", 2.0)] + [("8.5u", "8.5u", 1.0)] * 4
    femtofarads = {("6u", "6u"): 55.0, ("8.5u", "8.5u"): 110.0}
    assert tune.switched_ff(bit0, femtofarads) == pytest.approx(55.0)
    assert tune.switched_ff(bit1, femtofarads) == pytest.approx((4 * 110 + 2 * 55) / 5)


def test_band_mims_fail_without_a_bit_or_with_both():
    with pytest.raises(SimulationError):
        tune.band_mims(*ring_case(lambda text: text.replace(" B1 ", " vbx ")))
    with pytest.raises(SimulationError):
        tune.band_mims(*ring_case(lambda text: text.replace("XF19 VSS B1 t4", "XF19 VSS B0 t4 VSS sg13_lv_nmos w=4u l=0.13u m=8\nXF19 VSS B1 t4")))


def test_mim_deck_measures_each_size():
    lines = tune.mim_deck_lines([("6u", "6u"), ("8.5u", "8.5u")])
    assert "xm1 m1 0 cap_cmim w=8.5u l=8.5u" in lines and lines[0].startswith(".ac lin 1 1e+06")
    assert lines[-2] == "wrdata mim.txt c0 c1"


def test_read_mim_known_missing_and_garbled(tmp_path):
    sizes = [("6u", "6u"), ("8.5u", "8.5u")]
    path = tmp_path / "mim.txt"
    with pytest.raises(SimulationError):
        tune.read_mim(path, sizes)
    path.write_text(" 1.0e+06  5.496e-14  1.0e+06  1.09735e-13\n")
    assert tune.read_mim(path, sizes) == pytest.approx({sizes[0]: 54.96, sizes[1]: 109.735})
    for garbled in (" 1.0e+06  5.496e-14\n", " 1.0e+06  5.496e-14  1.0e+06  nan\n",
                    " 1.0e+06  5.496e-14  1.0e+06  -1.1e-13\n"):
        path.write_text(garbled)
        with pytest.raises(SimulationError):
            tune.read_mim(path, sizes)


def test_mim_shares_known():
    # Cu 55 fF and 2Cu 110 fF on nodes of 191 to 343 fF
    found = tune.mim_shares(55.0, 110.0, [191.0, 243.0, 295.0, 343.0])
    assert [found[f"mim_share_b{band}_pct"] for band in range(4)] == pytest.approx(
        [0.0, 100 * 55 / 243, 100 * 110 / 295, 100 * 165 / 343])
    # the bits the other way round: band 1 switches the larger MIM
    swapped = tune.mim_shares(110.0, 55.0, [191.0, 243.0, 295.0, 343.0])
    assert swapped["mim_share_b1_pct"] == pytest.approx(100 * 110 / 243)


def test_mim_shares_refuse_short_or_impossible_input():
    with pytest.raises(SimulationError):
        tune.mim_shares(55.0, 110.0, [191.0, 243.0, 295.0])
    with pytest.raises(SimulationError):
        tune.mim_shares(55.0, 110.0, [191.0, 243.0, 295.0, 160.0])


def test_tune_deck_probes_only_where_asked():
    body = Path("benches/tune.sp").read_text()
    probes = ["v(xdut.vring)", "@n.xdut.xring.xf3.nsg13_lv_pmos[vdss]"]
    lines = tune.with_probes(body, probes).splitlines()
    saved, ran = lines.index("save " + " ".join(probes)), lines.index("run")
    assert saved < ran
    assert lines[lines.index("wrdata tune.txt v(out) v(xdut.xvtoi.xcore.sense)") + 1] == \
        f"wrdata {tune.PROBE_FILE} " + " ".join(probes)
    # the body alone saves and writes none of them
    assert not [line for line in body.splitlines() if "[vdss]" in line or line.startswith("wrdata starver")]
    with pytest.raises(SimulationError):
        tune.with_probes(body.replace("\nrun\n", "\n"), probes)


def starver_case(periods=12, hertz=500e6, rail=0.9, step=5e-12):
    """Stage node rising in the first half of each period and falling in the second, on a 0.9 V rail.

    While it rises the starver's drain sits 0.2 V x node / rail under the rail, so V_SD is 100 mV
    where the node crosses half the rail (111 mV at 0.5 V), and vdss falls from 0.2 V: 150 mV there.
    While it falls the drain sits 20 mV under the rail and vdss is 50 mV.
    """
    time = np.arange(0.0, periods / hertz, step)
    phase = np.mod(time * hertz, 1.0)
    rising = phase < 0.5
    node = rail * np.where(rising, 2 * phase, 2 - 2 * phase)
    drain = rail - np.where(rising, 0.2 * node / rail, 0.02)
    vdsat = np.where(rising, 0.2 - 0.1 * node / rail, 0.05)
    window = (2 + np.arange(9)) / hertz
    return time, np.full_like(time, rail), node, drain, vdsat, window


def test_starver_at_rising_mid_edge_known():
    time, rail, node, drain, vdsat, window = starver_case()
    vsd, saturation = tune.starver_at_edges(time, rail, node, drain, vdsat, window)
    assert vsd == pytest.approx(0.100, abs=2e-4)
    assert saturation == pytest.approx(0.150, abs=2e-4)


def test_starver_at_edges_fails_on_a_flat_or_glitching_node():
    time, rail, node, drain, vdsat, window = starver_case()
    with pytest.raises(SimulationError):
        tune.starver_at_edges(time, rail, np.zeros_like(node), drain, vdsat, window)
    glitch = node + 0.6 * (np.mod(time * 500e6, 1.0) > 0.9)
    with pytest.raises(SimulationError):
        tune.starver_at_edges(time, rail, glitch, drain, vdsat, window)


def test_starver_probe_file_garbled_fails(tmp_path):
    path = tmp_path / tune.PROBE_FILE
    path.write_text("0 1.0 0 0.1 0 0.9\n1e-12 1.0 1e-12 0.2 1e-12 0.9\n")
    with pytest.raises(SimulationError):
        read_table(path, 5)


def test_starver_worst_in_both_orders():
    tight, easy = (0.095, 0.150), (0.120, 0.100)
    found = tune.starver_figures({0: tight, 3: easy})
    assert found["starver_worst_band"] == 0
    assert found["starver_margin_mv"] == pytest.approx(-55.0)
    assert found["starver_vsd_mv"] == pytest.approx(95.0) and found["starver_vdsat_mv"] == pytest.approx(150.0)
    assert found["starver_margin_b3_mv"] == pytest.approx(20.0)
    found = tune.starver_figures({0: easy, 3: tight})
    assert found["starver_worst_band"] == 3 and found["starver_margin_mv"] == pytest.approx(-55.0)
    with pytest.raises(SimulationError):
        tune.starver_figures({})

# PLATES DECK
def sine_clock(rate, stop, vsup=1.2, step=10e-12):
    """OUT as a sine whose frequency is rate(time) in Hz, so that mid-rail crossings interpolate
    exactly; returns (time, volts, phase)."""
    time = np.arange(0.0, stop + step / 2, step)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (rate(time[1:]) + rate(time[:-1])) * step)])
    return time, vsup * (0.5 + 0.5 * np.sin(2 * np.pi * phase)), phase


def write_single(path, *columns):
    """A wrdata table with wr_singlescale: the time once, then each vector."""
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")


def plates_case(folder, low_u=2, low_t=4, held=800e6 * 1.0004, bump=None):
    """Band 0 at 800 MHz from EN; U plates 0.6 +- 0.4 V and T plates 0.55 +- 0.4 V, one of each
    swinging further (0.45 and 0.42 V) and one U plate 10 mV higher; the change run goes from
    600 MHz to 800 MHz with a 3% error decaying in 25 ns, then to 400 MHz with 5% in 10 ns."""
    en = lambda t: np.where(t < post.EN_RISE, 0.0, 800e6)
    time, out, phase = sine_clock(en, post.STATIC_STOP)
    wave = np.sin(2 * np.pi * phase + 1.0)
    us = [0.6 + (0.45 if k == low_u else 0.4) * wave + (0.01 if k == 0 else 0.0) for k in range(post.PLATES)]
    ts = [0.55 + (0.42 if k == low_t else 0.4) * wave for k in range(post.PLATES)]
    write_single(folder / "plates_en.txt", time, out, *us, *ts)
    # held start: 0.5% fast at release, decaying in 20 ns
    start = lambda t: held * (1 + 0.005 * np.exp(-np.maximum(t - post.HELD_RELEASE, 0) / 20e-9))
    time, out, _ = sine_clock(start, post.STATIC_STOP)
    write_single(folder / "plates_held.txt", time, out, out, out)

    def change(t):
        rate = np.where(t < post.EN_RISE, 0.0, 600e6)
        after = t - post.CHANGE_TO_B0
        rate = np.where(after >= 0, 800e6 * (1 - 0.03 * np.exp(-np.maximum(after, 0) / 25e-9)), rate)
        if bump is not None:
            for at, size in bump:
                rate = np.where((after >= at) & (after < at + 3e-9), 800e6 * (1 + size), rate)
        after = t - post.CHANGE_TO_B3
        return np.where(after >= 0, 400e6 * (1 + 0.05 * np.exp(-np.maximum(after, 0) / 10e-9)), rate)
    time, out, _ = sine_clock(change, post.CHANGE_STOP)
    write_single(folder / "plates_change.txt", time, out, out, out)


def test_plates_known(tmp_path):
    plates_case(tmp_path)
    found = post.plates(tmp_path, 1.2)
    assert found["f_en_mhz"] == pytest.approx(800, rel=1e-5)
    assert found["starts_pct"] == pytest.approx(0.04, abs=0.002)
    # 0.5% decaying in 20 ns falls under 0.2% at 18.3 ns after release
    assert 0.45 < found["peak_held_pct"] < 0.5
    assert 16.5 < found["within02_held_ns"] < 20
    assert found["u_min_v"] == pytest.approx(0.15, abs=0.002)
    assert found["u_max_v"] == pytest.approx(1.05, abs=0.002)
    assert found["t_min_v"] == pytest.approx(0.13, abs=0.002)
    assert found["t_max_v"] == pytest.approx(0.97, abs=0.002)
    assert found["u_mean_v"] == pytest.approx(0.602, abs=0.001)
    assert found["t_mean_v"] == pytest.approx(0.55, abs=0.001)
    assert found["u_mean_spread_mv"] == pytest.approx(10, abs=1)
    # 3% decaying with 25 ns reads 3*exp(-4) = 0.055% at 100 ns, and passes 1% at 27.5 ns
    assert found["f_b10_mhz"] == pytest.approx(800, rel=1e-4)
    assert 0.045 < found["err_b10_pct"] < 0.056
    assert 2.7 < found["peak_b10_pct"] < 3.0
    assert 26 < found["within1_b10_ns"] < 30
    assert found["f_b03_mhz"] == pytest.approx(400, rel=1e-4)
    assert found["err_b03_pct"] < 0.002
    assert 14.5 < found["within1_b03_ns"] < 18.5
    assert abs(found["b0_change_vs_en_pct"]) < 0.01


def test_plates_worst_in_both_orders(tmp_path):
    # the plates' extremes on other plates, and two late bumps in either order: the larger counts
    plates_case(tmp_path, low_u=4, low_t=0, held=800e6 / 1.0004, bump=[(110e-9, 0.002), (150e-9, -0.006)])
    found = post.plates(tmp_path, 1.2)
    assert found["u_min_v"] == pytest.approx(0.15, abs=0.002)
    assert found["t_max_v"] == pytest.approx(0.97, abs=0.002)
    assert found["starts_pct"] == pytest.approx(-0.04, abs=0.002)
    assert found["err_b10_pct"] == pytest.approx(0.6, abs=0.05)
    plates_case(tmp_path, bump=[(110e-9, -0.006), (150e-9, 0.002)])
    assert post.plates(tmp_path, 1.2)["err_b10_pct"] == pytest.approx(0.6, abs=0.05)


def test_plates_missing_garbled_or_short_fails(tmp_path):
    with pytest.raises(SimulationError):
        post.plates(tmp_path, 1.2)
    plates_case(tmp_path)
    (tmp_path / "plates_held.txt").write_text("0.0 0.0 0.0\n1e-12 0.1 oops\n")
    with pytest.raises(SimulationError):
        post.plates(tmp_path, 1.2)
    plates_case(tmp_path)
    # band 3 so slow that its final window would reach back into the change
    time, out, _ = sine_clock(lambda t: np.where(t < post.CHANGE_TO_B3, 600e6, 60e6), post.CHANGE_STOP)
    write_single(tmp_path / "plates_change.txt", time, out, out, out)
    with pytest.raises(SimulationError):
        post.plates(tmp_path, 1.2)
