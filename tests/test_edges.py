import numpy as np
import pytest

from measure import edges
from measure.spiceout import SimulationError


def square(freq, duty, stop, delay=0.0, step=1e-12, rise=20e-12):
    """A 0..1 V clock with straight edges: rising edges at delay + k/freq."""
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * freq) % 1.0
    high = duty / 100.0
    ramp = rise * freq
    volts = np.clip(np.minimum(phase / ramp, (high - phase) / ramp + 1.0), 0.0, 1.0)
    volts[time < delay] = 0.0
    return time, volts


def test_crossings_known_times():
    time, volts = square(1e9, 50, 5.5e-9, delay=0.3e-9)
    rises = edges.crossings(time, volts, 0.5)
    falls = edges.crossings(time, volts, 0.5, rising=False)
    assert np.allclose(rises, 0.3e-9 + 10e-12 + np.arange(6) * 1e-9, atol=1e-13)
    assert np.all(falls > rises[: len(falls)])


def test_frequency_and_duty_known():
    time, volts = square(500e6, 40, 200e-9)
    rises = edges.crossings(time, volts, 0.5)
    window = edges.settled_window(rises, 0.0)
    assert edges.frequency(window) == pytest.approx(500e6, rel=1e-6)
    assert edges.duty(time, volts, 0.5, window) == pytest.approx(40.0, abs=0.05)
    assert edges.swing(time, volts, 0.5, window) == pytest.approx(1.0)


def test_swing_ignores_edge_spikes():
    # plateaus at 0.1 and 1.0 V with 0.3 V spikes at every edge: the settled swing is 0.9 V,
    # where peak to peak reads 1.5 V
    time, volts = square(500e6, 50, 200e-9)
    rises = edges.crossings(time, volts, 0.5)
    window = edges.settled_window(rises, 0.0)
    plateau = 0.1 + 0.9 * volts
    for edge in np.concatenate([rises, edges.crossings(time, volts, 0.5, rising=False)]):
        near = np.abs(time - edge) < 30e-12
        plateau[near] += 0.3 * np.sign(plateau[near] - 0.55)
    assert edges.levels(time, plateau, 0.55, window) == pytest.approx((1.0, 0.1), abs=1e-3)
    assert edges.swing(time, plateau, 0.55, window) == pytest.approx(0.9, abs=1e-3)
    assert np.ptp(plateau[(time > window[0]) & (time < window[-1])]) > 1.4


def test_swing_of_a_weak_driver_reads_short():
    # a driver that stops at 0.7 of the rail: 0.7, not 1.0; low and high not swapped
    time, volts = square(500e6, 50, 200e-9)
    window = edges.settled_window(edges.crossings(time, volts, 0.5), 0.0)
    high, low = edges.levels(time, 0.7 * volts, 0.35, window)
    assert (high, low) == pytest.approx((0.7, 0.0), abs=1e-3)


def test_levels_need_whole_periods():
    time, volts = square(500e6, 50, 200e-9)
    window = edges.settled_window(edges.crossings(time, volts, 0.5), 0.0)
    with pytest.raises(SimulationError):
        edges.levels(time, np.full_like(volts, 0.2), 0.5, window)


def test_settled_window_skips_time_and_periods():
    rises = np.arange(100) * 1e-9
    window = edges.settled_window(rises, 0.0)
    assert window[0] == pytest.approx(40e-9)          # 40 ns beats 8 periods at 1 GHz
    assert len(window) == edges.MEAN_PERIODS + 1
    slow = np.arange(100) * 10e-9
    assert edges.settled_window(slow, 0.0)[0] == pytest.approx(80e-9)   # 8 periods beat 40 ns


def test_settled_window_too_short_fails():
    with pytest.raises(SimulationError):
        edges.settled_window(np.arange(20) * 1e-9, 0.0)


def test_period_errors_sign():
    rises = np.array([0.0, 1.0, 2.02, 3.02]) * 1e-9
    errors = edges.period_errors(rises, 0.0, 1e9)
    assert errors[0] == pytest.approx(0.0)
    assert errors[1] < 0                              # a long period is a low frequency
    assert errors[1] == pytest.approx(100 * (1 / 1.02 - 1), rel=1e-6)


def test_mean_known():
    time = np.linspace(0, 1e-6, 1001)
    assert edges.mean(time, 2 * time / 1e-6, 0, 1e-6) == pytest.approx(1.0)
    with pytest.raises(SimulationError):
        edges.mean(time, time, 2e-6, 3e-6)


def test_period_means_and_overshoot_known():
    rises = np.arange(0, 400e-9, 2e-9)
    time = np.linspace(0, 400e-9, 40001)
    level = np.where(time < 200e-9, 0.800, 0.805)
    bump = np.where((time >= 200e-9) & (time < 220e-9), 0.001, 0.0)  # 20% of the 5 mV step
    starts, means = edges.period_means(time, level + bump, rises)
    assert edges.overshoot((starts, means), 200e-9) == pytest.approx(20.0, abs=0.5)
    dip = np.where(time < 200e-9, 0.805, 0.800) - bump
    starts, means = edges.period_means(time, dip, rises)
    assert edges.overshoot((starts, means), 200e-9) == pytest.approx(20.0, abs=0.5)
    flat = np.where(time < 200e-9, 0.800, 0.805)
    assert edges.overshoot(edges.period_means(time, flat, rises), 200e-9) == pytest.approx(0.0, abs=1e-6)


def test_overshoot_needs_periods():
    with pytest.raises(SimulationError):
        edges.overshoot((np.arange(10) * 1e-9, np.ones(10)), 5e-9)
