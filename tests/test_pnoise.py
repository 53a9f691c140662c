from pathlib import Path

import numpy as np
import pytest

from measure import edges, pnoise
from measure.spiceout import SimulationError, logged

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1.25e-9


# PULSE TRAIN
def test_train_hits_every_phase_once_in_order():
    phases = pnoise.slot_phases(36)
    assert sorted(round(36 * phase) for phase in phases) == list(range(36))
    # the first half alone: every other phase of the period, rising
    assert [round(36 * phase) for phase in phases[:18]] == list(range(0, 36, 2))
    with pytest.raises(ValueError):
        pnoise.slot_phases(35)


def test_schedule_puts_each_pulse_at_its_phase():
    phases = pnoise.slot_phases(36)
    times = pnoise.schedule(220e-9, PERIOD, phases, spacing=2)
    offset = (times - 220e-9) / PERIOD
    assert np.allclose((offset - phases + 0.5) % 1.0, 0.5)
    assert np.diff(offset).min() >= 2.0 and np.diff(offset).max() < 3.0
    stops = pnoise.reading_times(times, PERIOD, spacing=2, tail=12, floor=3)
    assert len(stops) == 36 + 3
    assert stops[:36] == pytest.approx(times - pnoise.HALF_WIDTH)
    assert (stops[36:] - times[-1]) / PERIOD == pytest.approx([2.5, 12.0, 15.0])
    source = pnoise.pulse_source(times[:3])
    assert source.startswith("iinj 0 xdut.xring.n1 pwl(0 0 2.199900e-07 0 2.200000e-07 {ainj} 2.200100e-07 0")
    assert source.count("{ainj}") == 3


# PHASE STEPS
def clock(stop, delays, half=0.4 * PERIOD, start=0.1e-9):
    """Rising and falling crossings of a clock whose edges move later by the sum of the delays
    (time, seconds) that happened before them."""
    rises = start + np.arange(0.0, stop, PERIOD)
    falls = rises + half

    def shifted(edges):
        moved = edges.copy()
        for at, delay in delays:
            moved[edges > at] += delay
        return moved
    return {"out rising": shifted(rises), "out falling": shifted(falls)}


def test_fine_crossings_known():
    # a tanh edge of 100 ps time constant sampled every 10 ps, as the simulator's steps on the
    # stage node: level 0.3 is crossed at t_c + 100 ps atanh(-0.4)
    time = np.arange(0, 2e-9, 10e-12)
    centre, width = 0.7073e-9, 100e-12
    rising = 0.5 + 0.5 * np.tanh((time - centre) / width)
    exact = centre + width * np.arctanh(-0.4)
    found = pnoise.fine_crossings(time, rising, 0.3)
    assert len(found) == 1 and found[0] == pytest.approx(exact, abs=5e-15)
    # a straight line between the samples errs by 0.1 ps, several times the steps' differences
    assert abs(edges.crossings(time, rising, 0.3)[0] - exact) > 50e-15
    falling = pnoise.fine_crossings(time, 1 - rising, 0.7, rising=False)
    assert falling[0] == pytest.approx(exact, abs=5e-15)
    assert len(pnoise.fine_crossings(time, rising, 0.3, rising=False)) == 0


def test_phase_steps_known_and_signed():
    stops = np.array([10e-9, 15e-9, 20e-9, 25e-9])
    reference = clock(30e-9, [])
    # 2 ps later after the first pulse, 1 ps earlier after the second, nothing at the third
    run = clock(30e-9, [(10e-9, 2e-12), (15e-9, -1e-12)])
    steps = pnoise.phase_steps(reference, run, stops, PERIOD)
    rad_per_s = 2 * np.pi / PERIOD
    # a later crossing is a phase lag: negative
    assert steps == pytest.approx([-2e-12 * rad_per_s, 1e-12 * rad_per_s, 0.0], abs=1e-6)
    # forward and backward read with opposite signs; twice the delay reads twice the step
    backward = pnoise.phase_steps(reference, clock(30e-9, [(10e-9, -2e-12)]), stops, PERIOD)
    double = pnoise.phase_steps(reference, clock(30e-9, [(10e-9, 4e-12)]), stops, PERIOD)
    assert backward[0] == pytest.approx(-steps[0])
    assert double[0] == pytest.approx(2 * steps[0])


def test_reading_waits_for_the_disturbance():
    # a crossing right after the pulse moved 5 ps more than the settled 2 ps: only the period before
    # the next pulse is read
    stops = np.array([10e-9, 15e-9, 20e-9])
    reference = clock(25e-9, [])
    run = clock(25e-9, [(10e-9, 2e-12)])
    first = np.nonzero(reference["out rising"] > 10e-9)[0][0]
    run["out rising"][first] += 5e-12
    steps = pnoise.phase_steps(reference, run, stops, PERIOD)
    assert steps[0] == pytest.approx(-2e-12 * 2 * np.pi / PERIOD, rel=1e-6)


def test_isf_from_the_pair_and_its_sign():
    # +dq advances 10 mrad, -dq lags 10 mrad: 10 mrad per 2 fC
    assert pnoise.isf_from([0.01], [-0.01], 2e-15)[0] == pytest.approx(5e12)
    # an even part common to both runs drops out
    assert pnoise.isf_from([0.013], [-0.007], 2e-15)[0] == pytest.approx(5e12)
    assert pnoise.isf_from([-0.01], [0.01], 2e-15)[0] == pytest.approx(-5e12)
    with pytest.raises(SimulationError):
        pnoise.isf_from([0.01], [-0.01], 0.0)


def test_injection_checks_known():
    isf = np.array([4.0, -5.0, 3.0, 1.0])
    larger = np.array([4.2, -4.9, 3.3])
    linearity, floor = pnoise.injection_checks(isf, larger, -0.1)
    # 0.3 of a peak of 5, and 0.1 of 5 with nothing injected
    assert linearity == pytest.approx(6.0)
    assert floor == pytest.approx(2.0)
    with pytest.raises(SimulationError):
        pnoise.injection_checks(isf, [], 0.0)
    with pytest.raises(SimulationError):
        pnoise.injection_checks(np.zeros(4), larger, 0.0)


def test_too_few_crossings_fail():
    stops = np.array([10e-9, 15e-9, 20e-9])
    reference = clock(25e-9, [])
    stopped = {kind: edges[edges < 12e-9] for kind, edges in reference.items()}
    with pytest.raises(SimulationError):
        pnoise.phase_steps(reference, stopped, stops, PERIOD)
    with pytest.raises(SimulationError):
        pnoise.phase_steps(stopped, stopped, stops, PERIOD)
    # a crossing missing from a run, in the period read before the second pulse (13.85 ns)
    holed = {kind: np.delete(edges, 11) for kind, edges in reference.items()}
    with pytest.raises(SimulationError):
        pnoise.phase_steps(reference, holed, stops, PERIOD)


def test_injection_run_missing_or_garbled(tmp_path):
    with pytest.raises(SimulationError):
        pnoise.read_run(tmp_path / "inject.txt")
    with pytest.raises(SimulationError):
        pnoise.read_run(CASES / "pnoise_inject_garbled.txt")


def test_pulse_phases_known():
    rises = np.arange(10) * 1e-9
    assert pnoise.pulse_phases([2.25e-9, 5.75e-9], rises) == pytest.approx([np.pi / 2, 1.5 * np.pi])
    with pytest.raises(SimulationError):
        pnoise.pulse_phases([9.5e-9], rises)


def test_cycle_mean_on_an_uneven_grid():
    phase = np.sort(np.random.default_rng(1).uniform(0, 2 * np.pi, 400))
    assert pnoise.cycle_mean(phase, np.ones_like(phase)) == pytest.approx(1.0)
    assert pnoise.cycle_mean(phase, np.sin(phase) ** 2) == pytest.approx(0.5, abs=2e-3)
    assert pnoise.cycle_mean(phase[::-1], np.cos(phase[::-1])) == pytest.approx(0.0, abs=2e-3)
    with pytest.raises(SimulationError):
        pnoise.cycle_mean([0.0, 7.0, 1.0], [1.0, 1.0, 1.0])


# RING TERM
Q_MAX = 100e-15 * 1.0     # C = 100 fF, V_swing = 1.0 V
GRID = np.arange(36) * 2 * np.pi / 36


def test_ring_term_white_by_hand():
    # Hajimiri, Limotyrakis and Lee (JSSC 1999): L = N Gamma_rms^2 (i_n^2/df) / (8 pi^2 df^2 q_max^2).
    # N = 5, Gamma(x) = 0.49497 sin x (Gamma_rms = 0.35), i_n^2/df = 1e-22 A^2/Hz all period,
    # q_max = 100 fF x 1.0 V = 1e-13 C, df = 1 MHz:
    # 8 pi^2 df^2 q_max^2 = 78.957 x 1e12 x 1e-26 = 7.8957e-13; N Gamma_rms^2 S = 5 x 0.1225 x 1e-22
    # = 6.125e-23; L = 7.7574e-11, 10 log = -101.103 dBc/Hz.
    isf = 0.49497 * np.sin(GRID) / Q_MAX
    level, parts = pnoise.ring_term(GRID, isf, {"m1": np.full(36, 1e-22)}, {})
    assert level == pytest.approx(-101.103, abs=0.01)
    assert parts["m1"][1] == 0.0
    # half the charge per step, or the noise on one stage where five were meant: 6 dB, 7 dB off
    assert pnoise.ring_term(GRID, isf / 2, {"m1": np.full(36, 1e-22)}, {})[0] == pytest.approx(-107.124, abs=0.01)
    one_stage, _ = pnoise.ring_term(GRID, isf, {"m1": np.full(36, 1e-22)}, {}, stages=1)
    assert one_stage == pytest.approx(-108.093, abs=0.01)


def test_ring_term_flicker_by_hand():
    # Flicker counts through the mean of Gamma weighted by its modulation alpha (the 1/f^3 form of
    # the same paper, Gamma_dc -> mean(Gamma alpha)). Gamma(x) = 0.05 + 0.5 sin x, alpha = 1:
    # Gamma_dc = 0.05; S_f = 1e-21 A^2/Hz at 1 MHz: L = 5 x 0.0025 x 1e-21 / 7.8957e-13
    # = 1.5832e-11, -108.005 dBc/Hz.
    isf = (0.05 + 0.5 * np.sin(GRID)) / Q_MAX
    assert pnoise.ring_term(GRID, isf, {}, {"m1": np.full(36, 1e-21)})[0] == pytest.approx(-108.005, abs=0.01)
    # alpha = (1 - sin x)/2, noise on the falling half: mean(0.5 sin x (1 - sin x)/2) = -0.125 with
    # no dc in Gamma at all; L = 5 x 0.015625 x 1e-21 / 7.8957e-13 = 9.8946e-11, -100.046 dBc/Hz
    isf = 0.5 * np.sin(GRID) / Q_MAX
    alpha = (1 - np.sin(GRID)) / 2
    level, _ = pnoise.ring_term(GRID, isf, {}, {"m1": 1e-21 * alpha ** 2})
    assert level == pytest.approx(-100.046, abs=0.01)
    # two sources add power; a negative density fails
    assert pnoise.ring_term(GRID, isf, {}, {"m1": 1e-21 * alpha ** 2, "m2": 1e-21 * alpha ** 2})[0] == \
        pytest.approx(-100.046 + 3.0103, abs=0.01)
    with pytest.raises(SimulationError):
        pnoise.ring_term(GRID, isf, {"m1": -np.ones(36)}, {})


# NOISE FILES
NOISE_CASE = CASES / "pnoise_noise_case.txt"


def test_source_noise_known():
    found = pnoise.source_noise(NOISE_CASE)
    assert set(found) == {"x1.m1", "rload"}
    # m1: flicker 3e-11 (and a second flicker generator at 0), channel 4e-11 A/sqrt(Hz)
    assert found["x1.m1"] == pytest.approx((16e-22, 9e-22), rel=1e-6)
    # rload: thermal 1.2e-11, 1/f 0.5e-11
    assert found["rload"] == pytest.approx((1.44e-22, 0.25e-22), rel=1e-6)
    # the second point
    second = pnoise.source_noise(NOISE_CASE, 2e6)
    assert second["x1.m1"] == pytest.approx((16e-22, 2.25e-22), rel=1e-6)


def test_source_noise_missing_garbled_or_short(tmp_path):
    with pytest.raises(SimulationError):
        pnoise.source_noise(tmp_path / "phase0.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(NOISE_CASE.read_text().replace("\t4e-11\n", "\t4e-11 ohm\n", 1))
    assert "ohm" in garbled.read_text()
    with pytest.raises(SimulationError):
        pnoise.source_noise(garbled)
    with pytest.raises(SimulationError):
        pnoise.source_noise(NOISE_CASE, 1.5e6)
    # a total output noise that the devices do not add up to
    text = (NOISE_CASE).read_text()
    short = tmp_path / "short.raw"
    short.write_text(text.replace("5.166236e-11", "6.166236e-11"))
    with pytest.raises(SimulationError):
        pnoise.source_noise(short)


def test_device_names():
    assert pnoise.device_name("onoise_n.xdut.xring.xf11.nsg13_lv_pmos") == "xdut.xring.xf11"
    assert pnoise.device_name("onoise_rref") == "rref"


def test_describe_reads_the_netlist(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt top A B\nXring A B ring\n.ends top\n")
    ring = tmp_path / "ring.spice"
    ring.write_text(".subckt ring A B\nXF11 A B B B sg13_lv_pmos w=4.8u l=0.13u m=5 ad=1p as=1p\n.ends ring\n")
    line = pnoise.describe("xdut.xring.xf11", [ring, top])
    assert line == "xdut.xring.xf11 (A B B B sg13_lv_pmos w=4.8u l=0.13u m=5)"
    assert pnoise.describe("xdut.xring.xf99", [ring, top]) == "xdut.xring.xf99"


# CONTROL PATH
def test_fm_term_known():
    # S_r = 1e-14/Hz at 800 MHz and 1 MHz: L = 10 log(6.4e17 x 1e-14 / 2e12) = 10 log(3.2e-9) = -84.95 dBc/Hz
    assert pnoise.fm_term(800e6, 1e-14) == pytest.approx(-84.95, abs=0.01)
    assert pnoise.fm_term(800e6, 4e-14) - pnoise.fm_term(800e6, 1e-14) == pytest.approx(6.0206, abs=1e-3)


def test_relative_noise_known_and_sign():
    bias = {"vctl": 0.30, "vctl_up": 0.306, "vbn": 0.40, "vbn_up": 0.402, "vbp": 0.45, "vbp_up": 0.452, "vring": 0.8}
    noise = {"vbn": 1e-16, "vbp": 1e-16, "vring": 0.0}
    per_volt = np.log(1.02) / 0.002
    assert pnoise.relative_noise(bias, noise) == pytest.approx(1e-16 * per_volt ** 2, rel=1e-9)
    backwards = dict(bias, vbn_up=0.398)
    with pytest.raises(SimulationError):
        pnoise.relative_noise(backwards, noise)


def test_node_capacitance_known():
    farad = 100e-15
    admittance = 1e-3 + 1j * 2 * np.pi * 100e6 * farad
    impedance = 1 / admittance
    assert pnoise.node_capacitance(impedance.real, impedance.imag) == pytest.approx(farad, rel=1e-9)


def test_density_at_interpolates(tmp_path):
    path = tmp_path / "n.txt"
    freq = np.logspace(np.log10(5e5), np.log10(2e6), 7)
    np.savetxt(path, np.column_stack([freq, 1e-9 * (1e6 / freq)]))
    assert pnoise.density_at(path) == pytest.approx(1e-18, rel=1e-6)
    with pytest.raises(SimulationError):
        pnoise.density_at(path, 1e7)


def test_logged_values_and_failures():
    text = "vbn = 0.41\nnoise junk\nvbp = 0.45\nvbn = 0.42\n"
    assert logged(text, ["vbn", "vbp"]) == {"vbn": 0.42, "vbp": 0.45}
    with pytest.raises(SimulationError):
        logged(text, ["vbn", "vring"])
    with pytest.raises(SimulationError):
        logged("vbn = nope\n", ["vbn"])
