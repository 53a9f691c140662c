"""Phase-noise estimate at 800 MHz, 1 MHz offset, typical corner.

ngspice has no periodic noise analysis, so the figure is an estimate of two parts:
- the ring's own noise, through its impulse sensitivity function, in the ring form of Hajimiri,
  Limotyrakis and Lee, "Jitter and phase noise in ring oscillators", IEEE JSSC 1999:
  L = N * Gamma_rms^2 * S_i / (8 * pi^2 * df^2 * q_max^2), with S_i the stage's noise current
  from .noise at mid-transition bias, q_max = C_node * swing, and Gamma from the settled
  waveform (Gamma = f'/(f'^2 + f''^2) of the normalised waveform, Hajimiri and Lee, "A general
  theory of phase noise in electrical oscillators", IEEE JSSC 1998);
- the control path's noise as FM: L = f0^2 * S_r / (2 * df^2), S_r the relative noise of the
  stage current from the noise of VBN, VBP (as gm/I times their voltage noise) and VRING.
"""

import os
from pathlib import Path

import numpy as np

from . import edges, ngspice, power
from .spiceout import SimulationError, figures, logged, read_table

OFFSET = 1e6
STAGES = 5
BOLTZMANN = 1.380649e-23
ISF_FLOOR = 0.1       # share of the largest slope below which the waveform counts as flat
HARMONICS = 32        # harmonics kept in the waveform's derivatives


def isf_rms(time, volts, window, points=1024):
    """Gamma_rms of a node over the periods of window, from its phase-averaged waveform."""
    period = (window[-1] - window[0]) / (len(window) - 1)
    phase = np.linspace(0.0, 1.0, points, endpoint=False)
    shape = np.zeros(points)
    for start in window[:-1]:
        shape += np.interp(start + phase * period, time, volts)
    shape /= len(window) - 1
    middle, half = 0.5 * (shape.max() + shape.min()), 0.5 * (shape.max() - shape.min())
    if half <= 0:
        raise SimulationError("the node does not swing")
    normal = (shape - middle) / half
    # Derivatives in phase from the harmonics: finite differences of interpolated samples are
    # dominated by the simulator's time grid.
    spectrum = np.fft.rfft(normal)
    spectrum[HARMONICS + 1:] = 0
    order = 1j * np.arange(len(spectrum))
    slope = np.fft.irfft(order * spectrum, points)
    bend = np.fft.irfft(order ** 2 * spectrum, points)
    floor = (ISF_FLOOR * np.max(np.abs(slope))) ** 2
    gamma = slope / (slope ** 2 + bend ** 2 + floor)
    return float(np.sqrt(np.mean(gamma ** 2))), 2 * half


def density_at(path, frequency=OFFSET):
    """A noise spectrum (V/sqrt(Hz)) from wrdata, squared and read at frequency, log-log."""
    freq, value = read_table(path, 2).T
    if not freq[0] <= frequency <= freq[-1]:
        raise SimulationError(f"{Path(path).name} does not span {frequency:g} Hz")
    return float(np.exp(np.interp(np.log(frequency), np.log(freq), np.log(value ** 2))))


def isf_term(gamma_rms, noise_current, node_farad, swing, offset=OFFSET, stages=STAGES):
    """L in dBc/Hz from the ring's own noise."""
    charge = node_farad * swing
    return 10 * np.log10(stages * gamma_rms ** 2 * noise_current / (8 * np.pi ** 2 * offset ** 2 * charge ** 2))


def fm_term(carrier, relative, offset=OFFSET):
    """L in dBc/Hz from a relative current noise density (1/Hz) that moves frequency one for one."""
    return 10 * np.log10(carrier ** 2 * relative / (2 * offset ** 2))


def relative_noise(bias, noise):
    """Relative noise density of the stage current from the bias points and the densities."""
    gain = np.log(bias["vctl_up"] / bias["vctl"])
    per_volt_n = gain / (bias["vbn_up"] - bias["vbn"])
    per_volt_p = gain / (bias["vbp_up"] - bias["vbp"])
    if per_volt_n <= 0 or per_volt_p <= 0:
        raise SimulationError("a bias node does not follow control")
    starved = 0.5 * (np.sqrt(noise["vbn"]) * per_volt_n + np.sqrt(noise["vbp"]) * per_volt_p)
    return starved ** 2 + noise["vring"] / bias["vring"] ** 2


def node_capacitance(real, imaginary, frequency=100e6):
    admittance = 1.0 / complex(real, imaginary)
    if admittance.imag <= 0:
        raise SimulationError("the stage node does not look capacitive")
    return admittance.imag / (2 * np.pi * frequency)


def main():
    runner = power.Runner()
    band, control, mhz, _, folder = power.search(runner)
    time, out, _, node = read_table(folder / "power.txt", 4).T
    window = edges.settled_window(edges.crossings(time, out, 0.5 * runner.vsup), power.EN_AT + power.SETTLE_AT)
    gamma, swing = isf_rms(time, node, window)

    lines = [f".param b0={band & 1} b1={band >> 1} vctl={control:.5f}", "vctl vctrl_src 0 {vctl}"]
    body = Path("benches/pnoise.sp").read_text()
    deck = ngspice.write_deck(runner.folder / "noise", "hagvco phase noise", runner.header, runner.netlist, lines, body)
    ngspice.run([deck])
    bias = logged(deck.with_suffix(".log").read_text(), ["vbn", "vbp", "vring", "vctl", "vbn_up", "vbp_up", "vctl_up",
                                                         "node_re", "node_im"])
    noise = {name: density_at(deck.parent / f"noise_{name}.txt") for name in ("stage", "vbn", "vbp", "vring")}

    farad = node_capacitance(bias["node_re"], bias["node_im"])
    own = isf_term(gamma, noise["stage"], farad, swing)
    control_path = fm_term(mhz * 1e6, relative_noise(bias, noise))
    total = 10 * np.log10(10 ** (own / 10) + 10 ** (control_path / 10))
    figures({"l1m_dbchz": total, "l1m_isf_dbchz": own, "l1m_fm_dbchz": control_path, "f_mhz": mhz,
             "gamma_rms": gamma, "node_ff": farad * 1e15})


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError) as error:
        raise SystemExit(f"pnoise: {error}")
