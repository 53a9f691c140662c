"""Loop gain from the two .ac runs of a Tian probe, and its phase margin.

The probe sits at the break of the loop: a voltage source Vprobe from the driving side (node a)
to the driven side (node b, the + terminal) and a current source into node a. Run 1 drives
Vprobe (1 V ac), run 2 the current source (1 A ac).
"""

import numpy as np

from .spiceout import SimulationError


def loop_gain(va, vb, ivolts, iamps):
    """Return ratio T (positive at DC for negative feedback) from the two runs.

    va, vb: node voltages of run 1; ivolts: ngspice's i(Vprobe) in run 1 (unused, kept for
    the record); iamps: i(Vprobe) in run 2. Middlebrook's double injection:
    T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -va/vb, Ti = current into the driving side over current
    into the driven side.
    """
    va, vb, iamps = (np.asarray(value, complex) for value in (va, vb, iamps))
    into_driven = -iamps
    into_driving = 1.0 + iamps
    tv = -va / vb
    ti = into_driving / into_driven
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def margin(freq, gain):
    """(phase margin in degrees, unity-gain frequency) at the worst crossing of |T| = 1."""
    freq, gain = np.asarray(freq, float), np.asarray(gain, complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise SimulationError(f"loop gain {magnitude[0]:.3g} at {freq[0]:.3g} Hz: no crossover to judge")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if abs(phase[0]) > 90.0:
        raise SimulationError(f"loop gain has phase {phase[0]:.0f} deg at {freq[0]:.3g} Hz: the loop is not negative")
    down = np.nonzero((magnitude[:-1] > 1.0) & (magnitude[1:] <= 1.0))[0]
    if len(down) == 0:
        raise SimulationError(f"loop gain still {magnitude[-1]:.3g} at {freq[-1]:.3g} Hz: sweep too short")
    results = []
    for index in down:
        m0, m1 = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = m0 / (m0 - m1)
        log_f = np.log(freq[index]) + share * (np.log(freq[index + 1]) - np.log(freq[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        results.append((180.0 + angle, float(np.exp(log_f))))
    return min(results)


def read_ac(path, vectors):
    """A wrdata table of an .ac run written with wr_singlescale: frequency, then real and imaginary
    parts of each vector. Returns (frequency, [complex arrays])."""
    from .spiceout import read_table
    table = read_table(path, 2 * vectors + 1, singlescale=True)
    return table[:, 0], [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(vectors)]


def probe_margin(voltage_run, current_run):
    """(phase margin, unity-gain frequency) from the two runs' tables of v(a) v(b) i(vprobe)."""
    freq, (va, vb, ivolts) = read_ac(voltage_run, 3)
    freq_i, (_, _, iamps) = read_ac(current_run, 3)
    if len(freq) != len(freq_i) or not np.allclose(freq, freq_i):
        raise SimulationError("the two probe runs have different frequencies")
    return margin(freq, loop_gain(va, vb, ivolts, iamps))
