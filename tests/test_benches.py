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


# each band's staircase at its own floor, the slowest frequency its windows must hold, and one
# band 30% faster; the last case sits below band 3's floor and must fail, never read short
@pytest.mark.parametrize("band, scale", [(0, 1.0), (0, 1.3), (3, 1.0), (3, 1.3)])
def test_tune_staircase_known(band, scale):
    floor = tune.FLOOR_MHZ[band] * 1e6 * scale
    want = [floor * (1 + 0.5 * k) for k in range(5)]
    starts = tune.schedule(band)
    segments = [(0, want[0])] + [(start, hertz) for start, hertz in zip(starts[1:], want[1:])]
    time, out = clock(segments, tune.stop_time(band))
    found = tune.band_frequencies(time, out, 1.2, band)
    assert found == pytest.approx([hertz / 1e6 for hertz in want], rel=1e-3)


def test_tune_staircase_below_its_floor_fails():
    slow = tune.FLOOR_MHZ[3] * 1e6 * 0.8
    starts = tune.schedule(3)
    segments = [(0, slow)] + [(start, slow) for start in starts[1:]]
    time, out = clock(segments, tune.stop_time(3))
    with pytest.raises(SimulationError):
        tune.band_frequencies(time, out, 1.2, 3)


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


@pytest.mark.parametrize("band", [0, 3])
def test_tune_single_point_known(band):
    want = tune.FLOOR_MHZ[band] * 1e6 * 1.7
    stop = tune.stop_time(band, tune.CONTROL[:1])
    assert stop > tune.START_SETTLE + (tune.PERIODS + 1) / want
    time, out = clock([(0, want)], stop)
    found = tune.windows(time, out, 1.2, band, tune.CONTROL[:1])
    assert len(found) == 1 and tune.edges.frequency(found[0]) == pytest.approx(want, rel=1e-3)


ENDS = (tune.CONTROL[0], tune.CONTROL[-1])


def test_point_floor_rises_with_control():
    assert tune.floor_mhz(3, 0.15) == pytest.approx(150.0)
    assert tune.floor_mhz(3, 0.45) == pytest.approx(270.0)
    assert tune.floor_mhz(0, 0.30) == pytest.approx(358.0 * 1.4)
    # the step's settling bounds a point's length; the periods shrink with the floor
    assert tune.dwell(3, 0.45) == pytest.approx(80e-9 + 9 / 270e6)
    assert tune.dwell(3, 0.45) < tune.dwell(3, 0.15)


def test_top_point_at_the_bottom_floor_fails():
    # band 3 stuck at its 0.15 V floor: the top point's shorter window cannot hold its periods
    slow = tune.FLOOR_MHZ[3] * 1e6
    time, out = clock([(0, slow)], tune.stop_time(3))
    with pytest.raises(SimulationError):
        tune.band_frequencies(time, out, 1.2, 3)


@pytest.mark.parametrize("band", [0, 3])
def test_tune_ends_staircase_known(band):
    floor = tune.FLOOR_MHZ[band] * 1e6
    want = [floor * 1.1, floor * 2.3]
    starts = tune.schedule(band, ENDS)
    time, out = clock([(0, want[0]), (starts[1], want[1])], tune.stop_time(band, ENDS))
    found = [tune.edges.frequency(window) / 1e6 for window in tune.windows(time, out, 1.2, band, ENDS)]
    assert found == pytest.approx([hertz / 1e6 for hertz in want], rel=1e-3)


def test_tune_table_rows_are_bands():
    lines = tune.table(KNOWN_BANDS).splitlines()
    assert len(lines) == 5 and "0.150 V" in lines[0] and "0.450 V" in lines[0]
    assert lines[1].split() == ["0", "700.0", "900.0", "1100.0", "1300.0", "1500.0"]
    assert lines[4].split()[1] == "300.0"


def test_tune_staircase_source():
    source = tune.staircase(2)
    assert source.startswith("vctl vctrl_src 0 pwl(0 0.15 ")
    assert source.rstrip(")").split()[-1] == "0.45"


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
