import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import search
from measure.spiceout import SimulationError, check_log

ROOT = Path(__file__).resolve().parent.parent
LINE = "search_result code=1 count=33 target=30 window=32 at_ns=1987.5\n"


def test_timeline():
    # first window 125 ns after the running start, on the 40 MHz grid: start seen at 75 ns, window
    # two cycles later at 125 ns; reset released 2.5 cycles before that edge, after it fell at 2.5 ns
    release, start, stop = search.timeline()
    assert start == pytest.approx(62.5e-9)
    assert release == pytest.approx(12.5e-9)
    assert start + 0.5 * search.REF_PERIOD + 2 * search.REF_PERIOD >= search.RUN_SETTLE
    assert release > search.RESET_AT
    # three windows of 32 with two cycles of settling and ten of close each, and two spare
    assert stop == pytest.approx(75e-9 + 134 * 25e-9)


def test_target_count_known():
    # 600 MHz * 32 / (16 * 40 MHz) = 30; the product's window of 256 gives 240
    assert search.target_count() == 30
    assert search.target_count(600, 256) == 240
    assert search.target_count(800, 32) == 40


# TARGET
# tt of the search run at 0cdb22a: 873.69, 657.56, 521.17 and 438.77 MHz at 0.30 V, W = 32
TT_COUNTS = [43.6845, 32.878, 26.0585, 21.9385]


def test_count_of_known():
    assert search.count_of(600.0) == pytest.approx(30.0)
    assert search.count_of(600.0, 256) == pytest.approx(240.0)
    assert search.mhz_of(31) == pytest.approx(620.0)
    assert search.mhz_of(search.count_of(657.56)) == pytest.approx(657.56)


def test_target_known_at_tt():
    # midpoints 38.28, 29.47 and 24.00: 30 lies 0.53 from one and 29 0.47, 31 lies 1.53 from it
    target, margin = search.choose_target(TT_COUNTS, 30.0)
    assert target == 31
    assert margin == pytest.approx(1.53175)
    assert search.target_margin(TT_COUNTS, 30) == pytest.approx(0.53175)
    assert search.target_margin(TT_COUNTS, 29) == pytest.approx(0.46825)


def test_target_either_side_of_a_midpoint():
    # a midpoint at 30.6: 30 too near, 29 lies 1.6 below it
    assert search.choose_target([44.0, 34.2, 27.0, 20.0], 30.0) == (29, pytest.approx(1.6))
    # a midpoint at 29.4: 30 and 29 too near, 28 only 1.4 below; 31 lies 1.6 above
    assert search.choose_target([44.0, 31.8, 27.0, 20.0], 30.0) == (31, pytest.approx(1.6))


def test_target_at_the_margin_boundary():
    # midpoints 36.5, 28.5 and 22: 30 lies exactly 1.5 above the middle one and is kept
    assert search.choose_target([40.0, 33.0, 24.0, 20.0], 30.0) == (30, pytest.approx(1.5))
    # the middle midpoint 0.01 higher: 30 lies 1.49 from it, 31 is next nearest and 2.49 clear
    assert search.choose_target([40.0, 33.02, 24.0, 20.0], 30.0) == (31, pytest.approx(2.49))
    # the margin itself is a parameter: at 1.0 the nearer 30 would do
    assert search.choose_target([40.0, 33.02, 24.0, 20.0], 30.0, margin=1.0)[0] == 30


def test_target_unequal_room_both_orders():
    # a midpoint at 30.2: 28 and 32 both two counts from 30, 28 with 2.2 of room and 32 with 1.8
    assert search.choose_target([44.0, 33.4, 27.0, 20.0], 30.0) == (28, pytest.approx(2.2))
    # the mirror, a midpoint at 29.8: 32 has the room
    assert search.choose_target([44.0, 32.6, 27.0, 20.0], 30.0) == (32, pytest.approx(2.2))
    # equal room either side (a midpoint at 30.0): the lower count
    assert search.choose_target([44.0, 33.0, 27.0, 20.0], 30.0) == (28, pytest.approx(2.0))


def test_target_unequal_band_spacing_both_orders():
    # the nearest midpoint decides the margin, whichever gap is the wider: 40/33 (36.5) and 33/27 (30)
    assert search.target_margin([40.0, 33.0, 27.0, 20.0], 35) == pytest.approx(1.5)
    assert search.target_margin([40.0, 33.0, 27.0, 20.0], 31) == pytest.approx(1.0)
    assert search.target_margin([47.0, 40.0, 27.0, 20.0], 35) == pytest.approx(1.5)
    assert search.target_margin([47.0, 40.0, 27.0, 20.0], 31) == pytest.approx(2.5)


def test_target_bad_input():
    for bad in ([44.0, 33.0, 27.0], [44.0, float("nan"), 27.0, 20.0], [44.0, 33.0, 27.0, 0.0],
                [20.0, 27.0, 33.0, 44.0], [44.0, 33.0, 33.0, 20.0]):
        with pytest.raises(SimulationError):
            search.choose_target(bad, 30.0)
    for wanted in (float("nan"), 0.0, -30.0):
        with pytest.raises(SimulationError):
            search.choose_target([44.0, 33.0, 27.0, 20.0], wanted)
    # bands so close that no count from 1 to 2 clears every midpoint
    with pytest.raises(SimulationError, match="no count"):
        search.choose_target([2.9, 2.0, 1.0, 0.5], 1.0)


def test_nearest_known_and_both_orders():
    # the tuning table at tt: band 1 (661.6) is nearer 600 than band 2 (526.8)
    assert search.nearest([884.5, 661.6, 526.8, 440.7]) == 1
    assert search.nearest([440.7, 526.8, 661.6, 884.5]) == 2
    # band 2 nearer from below than band 1 from above
    assert search.nearest([900.0, 700.0, 590.0, 480.0]) == 2
    assert search.nearest([480.0, 590.0, 700.0, 900.0]) == 1


def test_nearest_garbled():
    for bad in ([884.5, 661.6, 526.8], [884.5, float("nan"), 526.8, 440.7], [884.5, 0.0, 526.8, 440.7]):
        with pytest.raises(SimulationError):
            search.nearest(bad)


def table(b1, b0, done, vsup=1.2, hold=1.0):
    """A search run's table (time, out, b1, b0, hold, done, window) with steady pins."""
    time = np.linspace(0, 2e-6, 5)
    steady = [np.full(5, value) for value in (b1 * vsup, b0 * vsup, hold, done, 0.0)]
    return np.column_stack([time, np.zeros(5), *steady])


def test_pin_code_known_and_swapped():
    assert search.pin_code(table(1, 0, 1.0), 1.2) == 2
    assert search.pin_code(table(0, 1, 1.0), 1.2) == 1
    assert search.pin_code(table(1, 1, 1.0, 1.08), 1.08) == 3


def test_pin_code_unfinished_or_between_levels():
    with pytest.raises(SimulationError):
        search.pin_code(table(1, 0, 0.0), 1.2)
    with pytest.raises(SimulationError):
        search.pin_code(table(0.5, 0, 1.0), 1.2)


def run_table(mhz, opens, closes, done_at, hold_falls, vsup=1.2, stop=2.4e-6, step=5e-12):
    """OUT at mhz, a window signal high over [opens, closes], done from done_at, hold from zero to
    hold_falls."""
    time = np.arange(0.0, stop, step)
    out = vsup * (np.mod(time * mhz * 1e6, 1.0) < 0.5)
    window = ((time >= opens) & (time <= closes)).astype(float)
    done = (time >= done_at).astype(float)
    hold = (time < hold_falls).astype(float)
    pins = np.zeros_like(time)
    return np.column_stack([time, out, pins, pins, hold, done, window])


def test_last_window_known():
    # 662 MHz over a window of 32 reference cycles: 662e6 * 800e-9 / 16 = 33.1 prescaled edges
    mhz, count = search.last_window(run_table(662.0, 1.2e-6, 2.0e-6, 2.1e-6, 2.1e-6), 1.2)
    assert mhz == pytest.approx(662.0, rel=1e-3)
    assert count == pytest.approx(33.1, abs=0.1)


def test_last_window_missing():
    with pytest.raises(SimulationError):
        search.last_window(run_table(662.0, 3e-6, 4e-6, 2.1e-6, 2.1e-6), 1.2)


def test_hold_until_done():
    search.check_hold(run_table(662.0, 1.2e-6, 2.0e-6, 2.1e-6, 2.1e-6), 0.16e-6)
    with pytest.raises(SimulationError):
        search.check_hold(run_table(662.0, 1.2e-6, 2.0e-6, 2.1e-6, 1.5e-6), 0.16e-6)


def test_logic_result_known():
    assert search.logic_result("ngspice says\n" + LINE + "done\n") == (1, 33, 30, 32, 1987.5)


def test_logic_result_missing_twice_or_garbled():
    for text in ("", LINE + LINE, LINE.replace("count=33", "count=x3"), LINE.replace("code=1 ", "")):
        with pytest.raises(SimulationError):
            search.logic_result(text)


def test_judge_known():
    mhz = [884.5, 661.6, 526.8, 440.7]
    found = search.judge(1, (1, 33, 31, 32, 1987.5), mhz, (662.0, 33.1), 31)
    assert (found["code"], found["nearest"], found["code_err"], found["count"]) == (1, 1, 0, 33)
    assert (found["target_count"], found["target_mhz"]) == (31, pytest.approx(620.0))
    # counts 44.225, 33.08, 26.34, 22.035: midpoints 38.65, 29.71, 24.19; 31 lies 1.29 from 29.71
    assert found["target_margin"] == pytest.approx(1.29)
    assert found["t_done_us"] == pytest.approx(1.9875)
    assert found["f_mid_b2_mhz"] == 526.8
    # the search one band too slow, then one too fast
    assert search.judge(2, (2, 26, 31, 32, 1987.5), mhz, (527.0, 26.4), 31)["code_err"] == 1
    assert search.judge(0, (0, 44, 31, 32, 1987.5), mhz, (884.0, 44.2), 31)["code_err"] == 1


def test_judge_reads_the_nearest_band_of_its_own_target():
    # target 29 (580 MHz): band 2 (526.8) is nearer than band 1 (661.6), so code 1 is one off
    mhz = [884.5, 661.6, 526.8, 440.7]
    found = search.judge(1, (1, 33, 29, 32, 1987.5), mhz, (662.0, 33.1), 29)
    assert (found["nearest"], found["code_err"]) == (2, 1)
    assert search.judge(2, (2, 26, 29, 32, 1987.5), mhz, (527.0, 26.4), 29)["code_err"] == 0


def test_judge_disagreements_fail():
    mhz = [884.5, 661.6, 526.8, 440.7]
    wave = (662.0, 33.1)
    with pytest.raises(SimulationError):
        search.judge(2, (1, 33, 31, 32, 1987.5), mhz, wave, 31)     # logic and pins disagree
    with pytest.raises(SimulationError):
        search.judge(1, (1, 33, 30, 32, 1987.5), mhz, wave, 31)     # another target
    with pytest.raises(SimulationError):
        search.judge(1, (1, 33, 31, 256, 1987.5), mhz, wave, 31)    # another window
    with pytest.raises(SimulationError):
        search.judge(1, (1, 33, 31, 32, 1987.5), mhz, (1324.0, 66.2), 31)  # a count of half OUT's edges


def test_compile_missing_rtl(tmp_path):
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches/search_top.sv", tmp_path / "benches")
    with pytest.raises(SimulationError, match="no band search"):
        search.compile_design(tmp_path / "run", 31, tmp_path)


def test_compile_broken_rtl(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "benches/search_top.sv", tmp_path / "benches")
    (tmp_path / "rtl/band_search.sv").write_text("module band_search (input logic clk\n")
    with pytest.raises(SimulationError, match="iverilog"):
        search.compile_design(tmp_path / "run", 31, tmp_path)


def parameter(compiled, name):
    """A parameter's value in a compiled vvp file (.param/l "NAME" ... +C4<bits>;)."""
    found = re.findall(rf'\.param/l "{name}" .*\+C4<([01]+)>;', compiled)
    assert len(found) == 1
    return int(found[0], 2)


def test_compile_design_ties_the_target(tmp_path):
    # the wrapper's TARGET holds the chosen count, not 600 MHz's 30; W stays 32
    search.compile_design(tmp_path, 31, ROOT)
    compiled = (tmp_path / "search.vvp").read_text(errors="replace")
    assert (parameter(compiled, "TARGET"), parameter(compiled, "W")) == (31, 32)
    assert parameter(compiled, "SETTLE") == search.SETTLE_CYCLES


def test_stimulus_known():
    lines = search.stimulus(62.5e-9, 162.5e-9, 300e-9).splitlines()
    states = {round(float(line.split()[0]) * 1e12): line.split()[1:] for line in lines}
    assert states[0] == ["1s", "1s", "0s"]          # reset high at zero
    assert states[2500] == ["1s", "0s", "0s"]       # then falls
    assert states[12500] == ["0s", "0s", "0s"]      # the reference falls half a period in
    assert states[25000] == ["1s", "0s", "0s"]      # and rises at 25 ns
    assert states[62500] == ["0s", "1s", "0s"]      # release on a falling edge
    assert states[150000] == ["1s", "1s", "0s"]
    assert states[162500] == ["0s", "1s", "1s"]     # start on a falling edge
    clock = [(t, s[0]) for t, s in sorted(states.items())]
    rises = [t for (_, before), (t, now) in zip(clock, clock[1:]) if (before, now) == ("0s", "1s")]
    assert rises[0] == 25000
    assert np.allclose(np.diff(rises), 25000)


def test_stimulus_off_grid_or_out_of_order():
    for release, start in ((60e-9, 162.5e-9), (62.5e-9, 150e-9), (162.5e-9, 62.5e-9)):
        with pytest.raises(SimulationError):
            search.stimulus(release, start, 300e-9)


def test_screen_reversals():
    short = "Error: time reversal (2.25e-07->2.249843888e-07) in Icarus Shim VPI!\n"
    long = "Error: time reversal (2.25e-07->2.2490e-07) in Icarus Shim VPI!\n"
    text = "Circuit: x\n" + short + "No. of Data Rows : 5\n"
    assert "reversal" not in search.screen_reversals(text)
    with pytest.raises(SimulationError, match="ahead"):
        search.screen_reversals(text + long)
    other = search.screen_reversals(short + "Error: unknown subckt\n")
    with pytest.raises(SimulationError):
        check_log(other)
