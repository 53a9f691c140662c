"""Phase-noise estimate at 800 MHz, 1 MHz offset, typical corner.

ngspice has no periodic noise analysis, so the figure is an estimate of two parts.

The ring's own noise, in the ring form of Hajimiri, Limotyrakis and Lee, "Jitter and phase noise in
ring oscillators", IEEE JSSC 1999, with the impulse sensitivity measured instead of derived:

    L = N / (8 pi^2 df^2) * sum over the node's sources i of
          [ mean_x (dphi/dq(x))^2 S_w,i(x)  +  (mean_x dphi/dq(x) sqrt(S_f,i(x)))^2 ]

- dphi/dq(x), the phase step per charge, from short current pulses into stage 1's node of the running
  VCO at PULSES phases of a period, all in one run (benches/pnoise_inject.sp). The phase is read on
  the node's own crossings in the period before the next pulse, against a run with the same pulse
  train at zero amplitude, so that both take the same time steps; each step is half the difference
  of a +dq and a -dq run. A second pair at 2 dq checks linearity, a reading with nothing injected
  after the train the floor.
- S_w,i(x) and S_f,i(x), the white and flicker noise current density of each source into the node
  at the offset, from .noise with stage 1's input and output held at the waveform's values at each
  pulse (benches/pnoise_phase.sp): the noise modulation alpha_i(x)^2 S_i of each source. The bias
  nodes are shorted there; their noise is the control path's. White noise counts through the mean
  square of dphi/dq, flicker through its mean weighted by the flicker's own modulation.
- N = 5 stages, each taken as stage 1.

The control path's noise as FM: L = f0^2 S_r / (2 df^2), S_r the relative noise density of the stage
current from the noise of VBN, VBP (as gm/I times their voltage noise) and VRING (benches/pnoise.sp).
"""

import re
from pathlib import Path

import numpy as np

from . import edges, ngspice, power
from .spiceout import SimulationError, figures, logged, read_table

OFFSET = 1e6
EN_AT = 20e-9        # the injection runs start from EN
TRAIN_AT = 220e-9    # the pulse train begins 200 ns after EN
STAGES = 5

# CHARGE INJECTION
PULSES = 36           # phases of a period, one pulse each
SPACING = 2           # whole periods from a pulse to the next, before the change of phase
TAIL = 12             # periods from the last pulse to the reading of what its train left
FLOOR = 3             # periods of the reading after that, with nothing injected
HALF_WIDTH = 10e-12   # triangle pulses 20 ps wide at the base, against edges of about 220 ps
CHARGE = 0.01         # dq as a share of C_node * swing
SIZES = (0, 1, -1, 2, -2)     # pulse sizes in dq: the reference, the pair, the linearity pair
LINEARITY_MAX_PCT = 5.0       # steps per charge at dq and 2 dq, largest difference, % of the peak
FLOOR_MAX_PCT = 5.0           # step read with nothing injected after the tail, % of the peak
PHASE_GAP_MAX = 2.0           # largest gap between measured pulse phases, in nominal spacings
NODE = "xdut.xring.n1"

FLICKER = re.compile(r"flicker|1overf|1/f", re.I)


# PULSE TRAIN
def slot_phases(pulses=PULSES):
    """Phase of each pulse of the train, as a share of a period, in the train's order.

    Each phase j/pulses once, rising through the period: the even j first, so that the first half
    of the train alone covers the period at half the density, then the odd j. The slow tail of each
    pulse's response then lands on the next pulse, 2/pulses of a period on, where dphi/dq is nearly
    the same, and the train's readings add up to the whole response.
    """
    if pulses < 4 or pulses % 2:
        raise ValueError("the pulse count must be even")
    return [j / pulses for j in range(0, pulses, 2)] + [j / pulses for j in range(1, pulses, 2)]


def schedule(start, period, phases, spacing=SPACING):
    """Time of each pulse from start: a pulse follows the one before by spacing whole periods plus
    the change of phase, folded into one period."""
    times = [start + phases[0] * period]
    for before, after in zip(phases, phases[1:]):
        times.append(times[-1] + (spacing + (after - before) % 1.0) * period)
    return np.array(times)


def reading_times(times, period, spacing=SPACING, tail=TAIL, floor=FLOOR, half=HALF_WIDTH):
    """The ends of the readings: before each pulse begins, after the last pulse as after any other,
    then tail periods after it (what the train's slow tails left), then floor periods later."""
    times = np.asarray(times)
    last = times[-1] + (spacing + 0.5) * period
    return np.append(times - half, [last, times[-1] + tail * period, times[-1] + (tail + floor) * period])


def pulse_source(times, half=HALF_WIDTH):
    """The pulse train into stage 1's node: a triangle of peak {ainj} at each time, as a PWL source
    whose corners are breakpoints at any amplitude."""
    points = ["0 0"]
    for time in times:
        points += [f"{time - half:.6e} 0", f"{time:.6e} {{ainj}}", f"{time + half:.6e} 0"]
    lines = [" ".join(points[k:k + 6]) for k in range(0, len(points), 6)]
    return f"iinj 0 {NODE} pwl(" + "\n+ ".join(lines) + ")"


# PHASE STEPS
def fine_crossings(time, volts, level, rising=True):
    """Times at which the waveform crosses level in one direction, on the cubic through the two
    samples either side: the runs differ by a few hundredths of a picosecond, below what a straight
    line between the simulator's points resolves."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    above = volts >= level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    index = index[(index >= 1) & (index + 2 < len(time))]
    t = np.stack([time[index + k] for k in (-1, 0, 1, 2)], axis=1)
    v = np.stack([volts[index + k] for k in (-1, 0, 1, 2)], axis=1) - level

    def cubic(x):
        total = np.zeros_like(x)
        for j in range(4):
            term = v[:, j].copy()
            for m in range(4):
                if m != j:
                    term *= (x - t[:, m]) / (t[:, j] - t[:, m])
            total += term
        return total
    low, high = t[:, 1].copy(), t[:, 2].copy()
    at_low = cubic(low)
    for _ in range(48):
        middle = 0.5 * (low + high)
        at_middle = cubic(middle)
        same = np.sign(at_middle) == np.sign(at_low)
        low, at_low = np.where(same, middle, low), np.where(same, at_middle, at_low)
        high = np.where(same, high, middle)
    return 0.5 * (low + high)


def delays(reference, run, period):
    """Delay (s) in run of each reference crossing, against run's nearest crossing of the same kind,
    which must lie within a quarter period."""
    reference, run = np.asarray(reference, float), np.asarray(run, float)
    if len(run) < 2:
        raise SimulationError(f"a run has {len(run)} crossings of a kind")
    index = np.clip(np.searchsorted(run, reference), 1, len(run) - 1)
    left, right = run[index - 1], run[index]
    nearest = np.where(np.abs(left - reference) <= np.abs(right - reference), left, right)
    delay = nearest - reference
    if np.any(np.abs(delay) > 0.25 * period):
        raise SimulationError("a reference crossing has no counterpart in a run within a quarter period")
    return delay


def readings(reference, run, stops, period):
    """Phase (rad, an advance positive) of run against the reference just before each of stops: the
    mean of -2 pi delay / period over the crossings of every kind in the period before it.

    reference and run map each crossing kind to its crossing times; each kind must cross there."""
    found = []
    for stop in stops:
        values = []
        for kind, crossings in reference.items():
            crossings = np.asarray(crossings)
            inside = crossings[(crossings >= stop - period) & (crossings < stop)]
            if len(inside) == 0:
                raise SimulationError(f"no {kind} crossing in the period before {stop * 1e9:.3f} ns")
            if kind not in run:
                raise SimulationError(f"a run has no {kind} crossings")
            values.extend(-2 * np.pi * delays(inside, run[kind], period) / period)
        found.append(np.mean(values))
    return np.array(found)


def phase_steps(reference, run, stops, period):
    """Phase step (rad) of run from each reading to the next, the readings ending at stops."""
    return np.diff(readings(reference, run, stops, period))


def isf_from(plus, minus, dq):
    """dphi/dq (rad/C) from the phase steps of a +dq and a -dq run: half their difference, so the
    even part of the response drops out."""
    if dq <= 0:
        raise SimulationError("the pulse charge must be positive")
    return (np.asarray(plus) - np.asarray(minus)) / (2 * dq)


def injection_checks(isf, larger, floor):
    """(linearity, floor) in % of the largest step per charge.

    isf holds every pulse's dphi/dq at dq, larger the first len(larger) pulses' at twice the
    charge, floor the dphi/dq read with nothing injected. Linearity is the largest difference of
    the two charges."""
    isf, larger = np.asarray(isf, float), np.asarray(larger, float)
    if not 0 < len(larger) <= len(isf):
        raise SimulationError("the linearity pair covers no pulse of the train")
    peak = np.max(np.abs(isf))
    if peak <= 0:
        raise SimulationError("the pulses moved no phase")
    return 100 * np.max(np.abs(larger - isf[:len(larger)])) / peak, 100 * abs(floor) / peak


def pulse_phases(times, rises):
    """Phase (rad, 0 to 2 pi from the node's rising crossing) of each pulse in the reference's
    period around it."""
    times, rises = np.asarray(times, float), np.asarray(rises, float)
    index = np.searchsorted(rises, times, side="right")
    if len(rises) < 2 or np.any(index < 1) or np.any(index >= len(rises)):
        raise SimulationError("a pulse lies outside the reference's rising crossings")
    before, after = rises[index - 1], rises[index]
    return 2 * np.pi * (times - before) / (after - before)


def cycle_mean(phase, values):
    """Mean over a period of a periodic function sampled at phases (rad, in any order, inside one
    period), by the trapezoidal rule around the circle."""
    phase, values = np.asarray(phase, float), np.asarray(values, float)
    if len(phase) < 3 or len(phase) != len(values):
        raise SimulationError("too few phases for a mean over the period")
    if np.any(phase < 0) or np.any(phase >= 2 * np.pi):
        raise SimulationError("a phase lies outside one period")
    order = np.argsort(phase)
    x, y = phase[order], values[order]
    width = np.diff(np.append(x, x[0] + 2 * np.pi))
    return float(np.sum(0.5 * (y + np.roll(y, -1)) * width) / (2 * np.pi))


# NOISE
def read_raw(path):
    """(names, values) of an ngspice ASCII raw file: values has a row a point."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split("\t")[2] for k in range(count)]
        words = " ".join(lines[lines.index("Values:") + 1:]).split()
        values = np.array([float(word) for word in words]).reshape(points, count + 1)[:, 1:]
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{path.name} is not an ngspice ASCII raw file") from None
    if points < 1 or not np.all(np.isfinite(values)):
        raise SimulationError(f"{path.name} holds no finite point")
    return names, values


def device_name(vector):
    """The instance that a noise vector belongs to: OSDI devices report as n.<instance>.<model>."""
    name = vector[len("onoise_"):]
    parts = name.split(".")
    return ".".join(parts[1:-1]) if parts[0] == "n" and len(parts) > 2 else name


def source_noise(path, frequency=OFFSET):
    """{device: (white, flicker)} noise current densities (A^2/Hz) at frequency into the sensed node,
    from the raw file of a .noise run with a summary at every point (1 ohm sense, so V is A).

    ngspice writes each device's total and each of its generators as onoise_<device>_<generator>;
    the flicker generators are taken apart, the rest is white. The devices must add up to the
    total output noise."""
    names, values = read_raw(path)
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise SimulationError(f"{Path(path).name} holds no noise spectrum")
    rows = np.nonzero(np.isclose(values[:, names.index("frequency")], frequency, rtol=1e-6))[0]
    if len(rows) != 1:
        raise SimulationError(f"{Path(path).name} has no point at {frequency:g} Hz")
    row = dict(zip(names, values[rows[0]]))
    vectors = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(vectors)
    owner = {}
    for name in vectors:
        cuts = [k for k, letter in enumerate(name) if letter == "_" and name[:k] in known]
        if cuts:
            owner[name] = name[:max(cuts)]
    totals = [name for name in vectors if name not in owner]
    found = {}
    for total in totals:
        flicker = sum(row[name] ** 2 for name, parent in owner.items()
                      if parent == total and FLICKER.search(name[len(total) + 1:]))
        whole = row[total] ** 2
        device = device_name(total)
        white, flick = found.get(device, (0.0, 0.0))
        found[device] = (white + max(whole - flicker, 0.0), flick + flicker)
    summed = sum(white + flick for white, flick in found.values())
    if not np.isclose(summed, row["onoise_spectrum"] ** 2, rtol=1e-3, atol=1e-40):
        raise SimulationError(f"{Path(path).name}: the devices' noise does not add up to the total")
    return found


def ring_term(phase, isf, white, flicker, offset=OFFSET, stages=STAGES):
    """(L in dBc/Hz, {source: (white part, flicker part)}), the parts before the scale
    N / (8 pi^2 df^2).

    isf is dphi/dq (rad/C) at each phase (rad); white and flicker map each source to its noise
    current density (A^2/Hz at the offset) into the node at each phase."""
    isf = np.asarray(isf, float)
    parts = {}
    for source in sorted(set(white) | set(flicker)):
        own_white = np.asarray(white.get(source, np.zeros_like(isf)), float)
        own_flicker = np.asarray(flicker.get(source, np.zeros_like(isf)), float)
        if np.any(own_white < 0) or np.any(own_flicker < 0):
            raise SimulationError(f"{source}: a negative noise density")
        parts[source] = (cycle_mean(phase, isf ** 2 * own_white),
                         cycle_mean(phase, isf * np.sqrt(own_flicker)) ** 2)
    total = sum(w + f for w, f in parts.values())
    if total <= 0:
        raise SimulationError("the node has no noise")
    return 10 * np.log10(stages * total / (8 * np.pi ** 2 * offset ** 2)), parts


def density_at(path, frequency=OFFSET):
    """A noise spectrum (V/sqrt(Hz)) from wrdata, squared and read at frequency, log-log."""
    freq, value = read_table(path, 2).T
    if not freq[0] <= frequency <= freq[-1]:
        raise SimulationError(f"{Path(path).name} does not span {frequency:g} Hz")
    return float(np.exp(np.interp(np.log(frequency), np.log(freq), np.log(value ** 2))))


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


def describe(device, netlist):
    """The netlist line of a device given by its instance path, for the log; the path alone when
    the line is not found."""
    parts = device.lower().split(".")
    if len(parts) < 2:
        return device
    text = "\n".join(Path(path).read_text() for path in netlist if Path(path).is_file())
    parent = re.search(rf"^{re.escape(parts[-2])}\s.*?(\S+)\s*$", text, re.I | re.M)
    if parent:
        block = re.search(rf"^\.subckt\s+{re.escape(parent.group(1))}\s.*?^\.ends", text, re.I | re.M | re.S)
        if block:
            line = re.search(rf"^{re.escape(parts[-1])}\s+(.*)$", block.group(0), re.I | re.M)
            if line:
                words = [word for word in line.group(1).split() if not word.startswith(("ad=", "as=", "pd=", "ps="))]
                return f"{device} ({' '.join(words)})"
    return device


# RUNS
def read_run(path):
    """(time, out, node, node's input) of an injection run's wrdata file."""
    return read_table(path, 4).T


def inject(runner, band, control, times, ends, dq):
    """The waveforms (time, out, node, input) of each pulse size, run side by side."""
    source = pulse_source(times)
    body = Path("benches/pnoise_inject.sp").read_text()
    decks = []
    for size, end in zip(SIZES, ends):
        lines = [f".param b0={band & 1} b1={band >> 1} ten={EN_AT} tstop={end:.6e} "
                 f"ainj={size * dq / HALF_WIDTH:.6e}", f"vctl vctrl_src 0 {control:.5f}", source]
        decks.append(ngspice.write_deck(runner.folder / f"inject{size:+d}", f"hagvco charge injection, {size:+d} dq",
                                        runner.header, runner.netlist, lines, body))
    ngspice.run(decks)
    return [read_run(deck.parent / "inject.txt") for deck in decks]


def crossings_of(wave, level):
    """The stage node's crossings of level, each way, from a run's waveforms."""
    time, _, node, _ = wave
    return {"node rising": fine_crossings(time, node, level),
            "node falling": fine_crossings(time, node, level, rising=False)}


def phase_noise(runner, band, control, holds):
    """[(white, flicker) of each device] at each (node, input) hold, from one ngspice run."""
    lines = [f".param b0={band & 1} b1={band >> 1}", f"vctl vctrl_src 0 {control:.5f}", ".control",
             "set filetype=ascii"]
    for k, (node, ring_in) in enumerate(holds):
        lines += [f"alter vhold1 dc = {node:.6f}", f"alter vholdro dc = {ring_in:.6f}",
                  f"noise v(stage1) vnoisein lin 2 {OFFSET:g} {2 * OFFSET:g} 1", "setplot previous",
                  f"write phase{k}.raw"]
    lines.append(".endc")
    deck = ngspice.write_deck(runner.folder / "phase", "hagvco stage noise along the waveform", runner.header,
                              runner.netlist, lines, Path("benches/pnoise_phase.sp").read_text())
    ngspice.run([deck])
    return [source_noise(deck.parent / f"phase{k}.raw") for k in range(len(holds))]


def by_source(noise):
    """{device: array over phases} of the white and of the flicker densities."""
    devices = sorted(set().union(*noise))
    white = {d: np.array([point.get(d, (0.0, 0.0))[0] for point in noise]) for d in devices}
    flicker = {d: np.array([point.get(d, (0.0, 0.0))[1] for point in noise]) for d in devices}
    return white, flicker


def main():
    runner = power.Runner()
    vsup = runner.vsup
    band, control, search_mhz, _, folder = power.search(runner)
    time, _, _, ring_out = read_table(folder / "power.txt", 4).T
    level = 0.5 * (ring_out.max() + ring_out.min())
    window = edges.settled_window(edges.crossings(time, ring_out, level), 0.0, settle=power.SETTLED)
    swing = edges.swing(time, ring_out, level, window)

    # bias points, the control path's noise, the node's capacitance
    lines = [f".param b0={band & 1} b1={band >> 1} vctl={control:.5f}", "vctl vctrl_src 0 {vctl}"]
    deck = ngspice.write_deck(runner.folder / "noise", "hagvco phase noise", runner.header, runner.netlist, lines,
                              Path("benches/pnoise.sp").read_text())
    ngspice.run([deck])
    bias = logged(deck.with_suffix(".log").read_text(), ["vbn", "vbp", "vring", "vctl", "vbn_up", "vbp_up",
                                                         "vctl_up", "node_re", "node_im", "node_mid", "in_mid"])
    noise = {name: density_at(deck.parent / f"noise_{name}.txt") for name in ("vbn", "vbp", "vring")}
    farad = node_capacitance(bias["node_re"], bias["node_im"])
    control_path = fm_term(search_mhz * 1e6, relative_noise(bias, noise))

    # the pulse train, side by side at every size; the linearity pair covers its first half
    period = 1e-6 / search_mhz
    times = schedule(TRAIN_AT, period, slot_phases())
    stops = reading_times(times, period)
    half = len(times) // 2
    ends = [(stops[-1] if abs(size) < 2 else stops[half]) + 0.1 * period for size in SIZES]
    dq = CHARGE * farad * swing
    waves = inject(runner, band, control, times, ends, dq)
    ref_time, _, ref_node, ref_in = waves[0]
    train = (ref_time >= times[0] - period) & (ref_time <= stops[-1])
    node_level = 0.5 * (ref_node[train].max() + ref_node[train].min())
    crossings = [crossings_of(wave, node_level) for wave in waves]
    rises = edges.crossings(ref_time, waves[0][1], 0.5 * vsup)
    rises = rises[(rises >= times[0] - period) & (rises <= stops[-1])]
    ref_period = float(np.mean(np.diff(rises)))
    mhz = 1e-6 / ref_period
    if abs(mhz - power.TARGET_MHZ) > power.TOLERANCE * power.TARGET_MHZ:
        raise SimulationError(f"the reference run runs at {mhz:.2f} MHz")
    steps = {size: phase_steps(crossings[0], found, stops if abs(size) < 2 else stops[:half + 1], ref_period)
             for size, found in zip(SIZES[1:], crossings[1:])}
    pulses = len(times)
    read = isf_from(steps[1], steps[-1], dq)
    linearity_pct, floor_pct = injection_checks(read[:pulses], isf_from(steps[2], steps[-2], 2 * dq),
                                                read[pulses + 1])
    if linearity_pct > LINEARITY_MAX_PCT:
        raise SimulationError(f"steps per charge at dq and 2 dq differ by {linearity_pct:.1f}% of the peak")
    if floor_pct > FLOOR_MAX_PCT:
        raise SimulationError(f"the reading with nothing injected moves {floor_pct:.1f}% of the peak step")
    # what the last pulses' slow tails added after their readings belongs to the start of the
    # period, where a train that went on would have put it
    isf = read[:pulses].copy()
    isf[0] += read[pulses]
    tail_pct = 100 * abs(read[pulses]) / np.max(np.abs(isf))

    phase = pulse_phases(times, crossings[0]["node rising"])
    gaps = np.diff(np.sort(np.append(phase, phase.min() + 2 * np.pi)))
    if gaps.max() > PHASE_GAP_MAX * 2 * np.pi / PULSES:
        raise SimulationError(f"the pulses leave {gaps.max() / (2 * np.pi):.3f} of a period unmeasured")
    qmax = farad * swing
    gamma_rms = np.sqrt(cycle_mean(phase, isf ** 2)) * qmax
    gamma_dc = cycle_mean(phase, isf) * qmax

    # the stage's noise at each pulse's point of the waveform, and at mid-transition
    holds = [(bias["node_mid"], bias["in_mid"])]
    holds += list(zip(np.interp(times, ref_time, ref_node), np.interp(times, ref_time, ref_in)))
    noise_points = phase_noise(runner, band, control, holds)
    white, flicker = by_source(noise_points[1:])
    own, parts = ring_term(phase, isf, white, flicker)
    mid_white, mid_flicker = by_source([noise_points[0]] * len(phase))
    own_mid, _ = ring_term(phase, isf, mid_white, mid_flicker)
    scale = STAGES / (8 * np.pi ** 2 * OFFSET ** 2)
    own_white = 10 * np.log10(scale * sum(w for w, _ in parts.values()))
    own_flicker = 10 * np.log10(scale * sum(f for _, f in parts.values()))

    # the measured peak against a charge on the node's capacitance at the steepest slope
    slope = np.gradient(ref_node[train], ref_time[train])
    peak_rise = np.max(isf) / (2 * np.pi / (ref_period * farad * np.max(slope)))
    peak_fall = np.min(isf) / (-2 * np.pi / (ref_period * farad * -np.min(slope)))

    total = 10 * np.log10(10 ** (own / 10) + 10 ** (control_path / 10))
    ring_total = sum(w + f for w, f in parts.values())
    ranked = sorted(parts.items(), key=lambda item: -(item[1][0] + item[1][1]))[:5]
    netlist = [runner.netlist, Path("cells/hagvco.spice")]
    for rank, (device, (w, f)) in enumerate(ranked, 1):
        print(f"contributor {rank}: {describe(device, netlist)}: {100 * (w + f) / ring_total:.1f}% of the ring "
              f"term ({100 * w / ring_total:.1f} white, {100 * f / ring_total:.1f} flicker)")
    print(f"q_max: C_node {farad * 1e15:.1f} fF x swing {swing:.3f} V; dq {dq * 1e15:.3f} fC")
    table = np.column_stack([phase, isf, isf * qmax, [sum(w[k] for w in white.values()) for k in range(len(phase))],
                             [sum(f[k] for f in flicker.values()) for k in range(len(phase))]])
    np.savetxt(runner.folder / "isf.txt", table[np.argsort(phase)],
               header="phase_rad dphi_dq_rad_per_c gamma white_a2_per_hz flicker_a2_per_hz")
    figures({"l1m_dbchz": total, "l1m_isf_dbchz": own, "l1m_fm_dbchz": control_path, "f_mhz": mhz,
             "gamma_rms": gamma_rms, "gamma_dc": gamma_dc, "qmax_fc": qmax * 1e15, "node_ff": farad * 1e15,
             "swing_v": swing, "dq_fc": dq * 1e15, "l1m_isf_white_dbchz": own_white,
             "l1m_isf_flicker_dbchz": own_flicker, "l1m_isf_mid_dbchz": own_mid,
             "isf_lin_pct": linearity_pct, "isf_floor_pct": floor_pct, "isf_tail_pct": tail_pct,
             "isf_peak_rise_ratio": peak_rise, "isf_peak_fall_ratio": peak_fall,
             **{f"contrib{rank}_pct": 100 * (w + f) / ring_total for rank, (_, (w, f)) in enumerate(ranked, 1)}})


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError) as error:
        raise SystemExit(f"pnoise: {error}")
