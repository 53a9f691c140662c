import numpy as np
import pytest

from measure import pnoise
from measure.spiceout import SimulationError, logged


def test_isf_of_a_sine_is_its_slope():
    time = np.linspace(0, 40e-9, 40001)
    volts = 0.4 + 0.4 * np.cos(2 * np.pi * 1e9 * time)
    window = np.arange(5, 30) * 1e-9
    gamma, swing = pnoise.isf_rms(time, volts, window)
    # Gamma = -sin for a sine; the floor takes 1% off.
    assert gamma == pytest.approx(np.sqrt(0.5) / 1.01, rel=0.01)
    assert swing == pytest.approx(0.8, rel=1e-3)


def test_isf_flat_node_fails():
    time = np.linspace(0, 40e-9, 4001)
    with pytest.raises(SimulationError):
        pnoise.isf_rms(time, np.full_like(time, 0.4), np.arange(5, 30) * 1e-9)


def test_fm_term_known():
    # S_r = 1e-14/Hz at 800 MHz and 1 MHz: L = 10 log(6.4e17 * 1e-14 / 2e12) = -55.0 dBc/Hz... scaled:
    assert pnoise.fm_term(800e6, 1e-14) == pytest.approx(10 * np.log10(6.4e17 * 1e-14 / 2e12))
    assert pnoise.fm_term(800e6, 4e-14) - pnoise.fm_term(800e6, 1e-14) == pytest.approx(6.0206, abs=1e-3)


def test_isf_term_scales():
    base = pnoise.isf_term(0.3, 1e-23, 100e-15, 0.8)
    assert pnoise.isf_term(0.3, 1e-23, 200e-15, 0.8) == pytest.approx(base - 6.0206, abs=1e-3)
    assert pnoise.isf_term(0.6, 1e-23, 100e-15, 0.8) == pytest.approx(base + 6.0206, abs=1e-3)
    assert pnoise.isf_term(0.3, 1e-23, 100e-15, 1.6) == pytest.approx(base - 6.0206, abs=1e-3)


def test_isf_term_against_the_published_ring_formula():
    # Worked by hand from L = N Gamma_rms^2 (i_n^2/df) / (8 pi^2 df^2 q_max^2), q_max = C V_swing:
    # N = 5, Gamma_rms = 0.3, i_n^2/df = 1e-23 A^2/Hz, C = 100 fF, V_swing = 1.0 V, df = 1 MHz;
    # q_max = 1e-13 C, numerator 4.5e-24, denominator 8 x 9.8696 x 1e12 x 1e-26 = 7.8957e-13,
    # L = 5.6993e-12, or -112.44 dBc/Hz. The form with q_max = C V/2 and 4 q_max^2 (2 pi df)^2
    # reads 3 dB higher, -109.43.
    assert pnoise.isf_term(0.3, 1e-23, 100e-15, 1.0) == pytest.approx(-112.44, abs=0.01)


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
