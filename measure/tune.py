"""Tune bench: the whole VCO in one run over every band and control point, the bands measured one
after another by band changes at each control level.

Prints each frequency, the coverage and overlap figures, each band's linearity, and each band's
fixed part of the period from the fit 1/f = a/I + b. At a corner it also characterises vtoi and the
ring alone, reads the VCO's settling after its control steps and band changes as a first-order time
constant each, writes the real-number model's file from them, and prints the model's error against
the twenty points, each band's MIM share of its node capacitance, and the PMOS starver's margin
at mid-edge. `python3 -m measure.tune settling` (the tune_settling bench) runs the same schedule
with long dwells and prints how long each kind of step takes to come within 0.05%.
"""

import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from . import edges, lines, model, ngspice
from .spiceout import SimulationError, figures, read_table

CONTROL = (0.15, 0.225, 0.30, 0.375, 0.45)
BANDS = 4
PERIODS = 8           # periods averaged for one point
EDGE = 1e-9           # control steps, through the 1 kohm source
BIT_EDGE = 50e-12     # band bits, through 50 ohm, as every bench drives them
CHAR_SETTLE = 30e-9   # the ring alone on its ideal sources settles faster

# SETTLING
# Each point waits its settling, at least SETTLE_PERIODS periods at its floor, then counts PERIODS
# periods. A step that moves the band and the control at once settles as a control step. The
# tune_settling bench (doc/design-notes.md, Benches, "One run for every band") read how long each
# kind of step takes to come within 0.05%, period by period against the window 150 to 250 ns after
# it (two neighbouring periods at a time, which cancels one misplaced edge): from the running start
# 44, 58, 98 and 45 ns at tt, ss_cold, ss_hot and ff_cold; after a control step at most 81, 90, 112
# and 65 ns; after a band change at most 24, 33, 40 and 25 ns. Each process settles its slowest
# corner's time with at least about 20% of margin, never less than 80 ns after a start or control
# step or 40 ns after a band change.
SETTLES = {"tt": {"start": 80e-9, "control": 100e-9, "band": 40e-9},
           "ss": {"start": 120e-9, "control": 140e-9, "band": 50e-9},
           "ff": {"start": 80e-9, "control": 80e-9, "band": 40e-9}}
for _settles in SETTLES.values():
    _settles["both"] = _settles["control"]

# FLOORS
# Slowest frequency at 0.15 V that each band's windows must hold (MHz), for each process: 0.8 times
# the slowest corner of that process by the model's figures of the last full runs (model/corners/,
# from 6b5b289, the same to the printed digit in 9912ec7's; within 1.7% of their transistor points,
# and under them at 0.15 V in the README's tables), so a mismatch sample or a slower circuit has
# 20% of room. Each later point's floor is raised by FLOOR_RISE a step of 75 mV, to 1.8 times at
# 0.45 V; from 0.15 to 0.45 V the bands rise 1.82 (band 0, ss_hot) to 2.16 times (band 3, ss_cold)
# in those figures. Each window is sized to its point's floor, so a corner or sample below it
# makes the bench fail, never read short.
FLOOR_MHZ = {"tt": (463.0, 338.0, 263.0, 219.0),    # 0.8 x tt
             "ss": (327.0, 234.0, 180.0, 149.0),    # 0.8 x ss_cold
             "ff": (568.0, 424.0, 334.0, 282.0)}    # 0.8 x ff_cold
FLOOR_RISE = 0.2
FLOOR_STEP = 0.075


def process_of(environ=os.environ):
    """The corner's process (tt, ss or ff), whose floors the windows hold."""
    process = environ.get("SIGNOFF_PROCESS")
    if process not in FLOOR_MHZ:
        raise SimulationError(f"SIGNOFF_PROCESS is {process!r}: no floors for it, one of "
                              f"{', '.join(FLOOR_MHZ)} expected")
    return process


def floor_mhz(band, volts, process):
    """The slowest frequency that the window of a band's point at volts must hold."""
    return FLOOR_MHZ[process][band] * (1 + FLOOR_RISE * (volts - CONTROL[0]) / FLOOR_STEP)


# SCHEDULE
# One run holds a sequence of (band, control) points. The first settles from the running start;
# each later one begins with the step to it: a control step, a band change, or both at once.
Step = namedtuple("Step", "band volts start settle end kind")


def step_kind(before, after):
    """What moves between two (band, control) points."""
    moved = (before[0] != after[0], before[1] != after[1])
    kinds = {(True, False): "band", (False, True): "control", (True, True): "both"}
    if moved not in kinds:
        raise ValueError(f"point {after} repeats the one before it")
    return kinds[moved]


def plan(points, process, settles=None, periods=PERIODS):
    """The schedule of one run over points, [(band, control)], in their order: each point from its
    step to the end of its window, sized to its floor; settles[kind] (the process's by default) is
    the least settling of each kind of step."""
    settles = settles or SETTLES[process]
    steps, end, before = [], 0.0, None
    for band, volts in points:
        if band not in range(BANDS) or not CONTROL[0] - 1e-9 <= volts <= CONTROL[-1] + 1e-9:
            raise ValueError(f"no tune point at band {band}, {volts} V")
        kind = "start" if before is None else step_kind(before, (band, volts))
        period = 1e-6 / floor_mhz(band, volts, process)
        start = end
        end = start + max(settles[kind], edges.SETTLE_PERIODS * period) + (periods + 1) * period
        steps.append(Step(band, volts, start, settles[kind], end, kind))
        before = (band, volts)
    if not steps:
        raise ValueError("a run needs at least one point")
    return steps


def snake(levels):
    """Points over the control levels in order: at each level its bands one after another, rising
    or falling, whichever begins nearer the band that the level before ended on (rising first), so
    each control step holds the band where it can. levels is [(control, bands)]."""
    points, band = [], None
    for volts, bands in levels:
        rising = sorted(bands)
        if band is not None and abs(rising[-1] - band) < abs(rising[0] - band):
            rising = rising[::-1]
        points += [(b, volts) for b in rising]
        band = rising[-1]
    return points


# A mismatch sample feeds only the mismatch rows: coverage and overlap, which read each band's two
# ends, and the linearity of bands 1 and 2. So in a sample the outer bands run their ends alone.
SAMPLE_FULL_BANDS = (1, 2)
ENDS = (0, len(CONTROL) - 1)


def points_of(band, sample):
    """Indices into CONTROL of the points that a band's run measures."""
    return ENDS if sample and band not in SAMPLE_FULL_BANDS else tuple(range(len(CONTROL)))


def tune_points(sample):
    """The points of a corner's run (every band at every control) or a sample's, in snake order."""
    return snake([(volts, [band for band in range(BANDS) if k in points_of(band, sample)])
                  for k, volts in enumerate(CONTROL)])


def sources(steps):
    """The control and band sources of a run: PWL steps at each point's start."""
    control, bits = [f"0 {steps[0].volts}"], {0: [], 1: []}
    for bit in bits:
        bits[bit].append(f"0 {{vsup*{(steps[0].band >> bit) & 1}}}")
    for before, step in zip(steps, steps[1:]):
        at = f"{step.start * 1e9:.4f}n"
        if step.volts != before.volts:
            control += [f"{at} {before.volts}", f"{(step.start + EDGE) * 1e9:.4f}n {step.volts}"]
        for bit in bits:
            old, new = (before.band >> bit) & 1, (step.band >> bit) & 1
            if old != new:
                bits[bit] += [f"{at} {{vsup*{old}}}", f"{(step.start + BIT_EDGE) * 1e9:.4f}n {{vsup*{new}}}"]
    stop = f"{steps[-1].end * 1e9:.4f}n"
    control.append(f"{stop} {steps[-1].volts}")
    for bit in bits:
        bits[bit].append(f"{stop} {{vsup*{(steps[-1].band >> bit) & 1}}}")
    return [f"vctl vctrl_src 0 pwl({' '.join(control)})",
            f"vb0 b0_src 0 pwl({' '.join(bits[0])})", f"vb1 b1_src 0 pwl({' '.join(bits[1])})"]


def run_lines(steps):
    """The run's own lines after the tune body: its stop and its sources."""
    return [f".param tstop={steps[-1].end * 1e9:.4f}n", *sources(steps)]


def point_windows(rises, steps, periods=PERIODS):
    """The settled window of OUT's rising edges of each point of a run."""
    return [edges.settled_window(rises, step.start, step.end, periods=periods, settle=step.settle)
            for step in steps]


def rising_edges(time, out, vsup):
    return edges.crossings(time, out, 0.5 * vsup)


TUNE_BODY = Path("benches/tune.sp")
TUNE_TABLE = "tune.txt"


def write_run(folder, header, netlist, points, process, title="hagvco tune", body=None):
    """A deck of one run over points in its own folder, and its schedule."""
    steps = plan(points, process)
    deck = ngspice.write_deck(folder, title, header, netlist, run_lines(steps),
                              TUNE_BODY.read_text() if body is None else body)
    return deck, steps


def read_run(deck, steps, vsup):
    """MHz at each point of a run, from its table."""
    time, out, _ = read_table(deck.parent / TUNE_TABLE, 3).T
    return [edges.frequency(window) / 1e6 for window in point_windows(rising_edges(time, out, vsup), steps)]


def one_run(points, name="points"):
    """MHz at each (band, control) point, in the order given, from one run of the whole VCO from the
    running start in its own folder `name` of the bench's folder: the first point settles from the
    start, each later one after its band change or control step, as the tune bench measures them.
    The header, cells, supply and process come from signoff's environment."""
    header, netlist, folder = ngspice.environment()
    deck, steps = write_run(folder / name, header, netlist, points, process_of())
    ngspice.run([deck])
    return read_run(deck, steps, float(os.environ["SIGNOFF_VDD"]))


# SETTLING OF A STEP
# A step's single periods against its settled frequency: each period's frequency stands at its
# middle, and the time at which the error last lies beyond a limit is interpolated between the last
# period beyond it and the next. Just before the step the error is the whole step.
LN100 = math.log(100.0)


def settling_time(rises, at, before, final, limit, stop, span=1):
    """Time after `at` at which the single-period frequency last lies farther than limit (Hz) from
    final (Hz), over the periods from `at` to stop; before (Hz, or None at a start) is the frequency
    just before `at`. Fails when the record ends beyond the limit. With span 2, each reading is the
    mean of two neighbouring periods, which cancels one misplaced edge."""
    rises = np.asarray(rises, float)
    after = rises[(rises >= at) & (rises <= stop)]
    if len(after) < span + 2:
        raise SimulationError(f"fewer than {span + 1} whole periods after the step at {at * 1e9:.1f} ns")
    times = 0.5 * (after[:-span] + after[span:]) - at
    errors = np.abs(span / (after[span:] - after[:-span]) - final)
    if before is not None:
        times, errors = np.concatenate([[0.0], times]), np.concatenate([[abs(before - final)], errors])
    beyond = np.nonzero(errors > limit)[0]
    if len(beyond) == 0:
        return 0.0
    last = beyond[-1]
    if last == len(errors) - 1:
        raise SimulationError(f"the step at {at * 1e9:.1f} ns is still beyond its limit at {stop * 1e9:.1f} ns")
    share = (errors[last] - limit) / (errors[last] - errors[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]))


def time_constant(rises, at, before, final, window):
    """First-order time constant of a step from before to final (Hz) at `at`: the time at which its
    single-period error last exceeds 1% of the step, over ln 100, so that a first-order model
    settles to 1% of the step in the same time. The periods are read up to the end of the step's
    window of edges, and the step must be within 1% before that window begins, or it is not read."""
    if not (before > 0 and final > 0) or abs(final - before) < 1e-3 * final:
        raise SimulationError(f"the step at {at * 1e9:.1f} ns moves {before / 1e6:.2f} to {final / 1e6:.2f} MHz: "
                              "no step to read")
    found = settling_time(rises, at, before, final, 0.01 * abs(final - before), window[-1])
    if at + found >= window[0]:
        raise SimulationError(f"the step at {at * 1e9:.1f} ns is beyond 1% of itself {found * 1e9:.1f} ns "
                              f"after it, inside its window")
    return found / LN100


def step_settling(rises, steps, found, measure):
    """measure(rises, at, before, final, window) of every step of a run after its first, in s,
    with its kind: found[k] is point k's window, its frequency the final one and the point
    before's the one before."""
    result = []
    for k in range(1, len(steps)):
        before, final = edges.frequency(found[k - 1]), edges.frequency(found[k])
        result.append((steps[k].kind, measure(rises, steps[k].start, before, final, found[k])))
    return result


def slowest(values, kind):
    """The largest value of the steps of one kind, [(kind, value)]; fails when the run has none."""
    picked = [value for found, value in values if found == kind]
    if not picked:
        raise SimulationError(f"no {kind} step in the run to read")
    return max(picked)


def settling_figures(rises, steps, found):
    """tau_ctrl_ns and tau_band_ns: the slowest control step and band change of the run, each as a
    first-order time constant."""
    taus = step_settling(rises, steps, found, time_constant)
    return {"tau_ctrl_ns": 1e9 * slowest(taus, "control"), "tau_band_ns": 1e9 * slowest(taus, "band")}


def fixed_part_ns(mhz, current):
    """Intercept b of the line 1/f = a/I + b through a band's points, in ns.

    current may be any quantity proportional to the starving current (the voltage on R_V):
    a scale on I moves a, never b.
    """
    mhz, current = np.asarray(mhz, float), np.asarray(current, float)
    if np.any(current <= 0) or np.any(mhz <= 0):
        raise SimulationError("the fixed part needs positive frequencies and currents")
    _, intercept = lines.fit(1.0 / current, 1e3 / mhz)
    return intercept


# RING CHARACTERISATION
# The ring alone, loaded as the top loads it, at two bias currents a band: the period's slope
# against 1/I, its fixed part, the stage's charged capacitance and the swing it is charged through.
# The two currents sit inside the corner's control current range, from vtoi's DC run
# (model.char_currents).
STAGES = 5
STARVER_RATIO = 8             # starving current over ICTL, as the ring's starvers are drawn
RING_RAIL = 1.0               # 1.25 x 0.8 V
MODEL_FILE = "hagvco_model.txt"
TOP = Path("cells/hagvco.spice")


def ring_wire(top=TOP):
    """The RO wire load of the top, on the characterisation deck's nodes."""
    found = re.search(r"^(X\S+)\s+RO\s+VSS\s+(cparasitic\s+c=\S+)", Path(top).read_text(), re.M | re.I)
    if not found:
        raise SimulationError(f"{top}: no wire load on RO")
    return f"{found.group(1)} ro 0 {found.group(2)}"


def char_volts(current, line):
    """The control at which vtoi gives a characterisation current (A), from its line (G in uA/V,
    I0 in uA): the point whose floor the current's window holds."""
    g_ua_per_v, i0_ua = line
    return (1e6 * current - i0_ua) / g_ua_per_v


def char_steps(band, currents, line, process):
    """The two points of a band's characterisation, each from its current step and sized to the
    floor at its own control: the low current's, then the high current's (the higher floor)."""
    steps, end = [], 0.0
    for current in currents:
        volts = char_volts(current, line)
        period = 1e-6 / floor_mhz(band, volts, process)
        start, end = end, end + max(CHAR_SETTLE, edges.SETTLE_PERIODS * period) + (PERIODS + 1) * period
        steps.append(Step(band, volts, start, CHAR_SETTLE, end, "control"))
    return steps


def char_source(currents, steps):
    """ICTL's staircase over the two characterisation currents, stepping at the second point."""
    (low, high), at = currents, steps[1].start
    return f"ICHAR 0 ictl pwl(0 {low:.4g} {at * 1e9:.4f}n {low:.4g} {(at + EDGE) * 1e9:.4f}n {high:.4g})"


def characterise(mhz, ring_current, bias, rail=RING_RAIL, ratio=STARVER_RATIO):
    """Band figures from two (frequency, mean ring current) points at two bias currents.

    The period is T = a/I + T0; the ring's current is N*C_eff*V*f plus a leg proportional to I,
    solved from both points together. V_eff = k*a/(N*C_eff) is the swing that the starving
    current k*I charges C_eff through.
    """
    (f1, f2), (i1, i2), (b1, b2) = np.asarray(mhz, float) * 1e6, np.asarray(ring_current, float), bias
    if min(f1, f2, i1, i2, b1, b2) <= 0 or b1 == b2:
        raise SimulationError("characterisation needs positive frequencies and currents at two biases")
    slope = (1 / f1 - 1 / f2) / (1 / b1 - 1 / b2)
    if slope <= 0:
        raise SimulationError("the ring does not speed up with its bias current")
    fixed = 1 / f1 - slope / b1
    ceff, leg = np.linalg.solve([[STAGES * rail * f1, b1], [STAGES * rail * f2, b2]], [i1, i2])
    if ceff <= 0:
        raise SimulationError("the ring's current does not grow with its frequency")
    return {"a_fc": slope * 1e15, "t0_ns": fixed * 1e9, "ceff_ff": ceff * 1e15,
            "veff_v": ratio * slope / (STAGES * ceff), "leg": leg}


def char_figures(time, out, rail_current, shifter_current, vsup, currents, steps):
    """Characterisation figures of one band's run at the two bias currents."""
    found = point_windows(rising_edges(time, out, vsup), steps)
    mhz = [edges.frequency(window) / 1e6 for window in found]
    current = [-edges.mean(time, rail_current - shifter_current, window[0], window[-1]) for window in found]
    return characterise(mhz, current, currents)


def band_name(name, band):
    """A figure's name for one band: the band goes before the unit (t0_ns to t0_b2_ns)."""
    stem, unit = name.rsplit("_", 1) if "_" in name else (name, "")
    return f"{stem}_b{band}_{unit}" if unit else f"{stem}_b{band}"


def figures_of(bands, measured=None):
    """All tune figures from the table bands[b] in MHz, at the CONTROL indices measured[b] (every
    point when not given); linearity only for a band measured at every point."""
    measured = measured or [tuple(range(len(CONTROL)))] * len(bands)
    result = {}
    for band, (points, indices) in enumerate(zip(bands, measured)):
        if len(points) != len(indices):
            raise ValueError(f"band {band}: {len(points)} frequencies for {len(indices)} control points")
        for k, value in zip(indices, points):
            result[f"f_b{band}_v{k}_mhz"] = value
    result.update(lines.coverage(bands))
    for band, (points, indices) in enumerate(zip(bands, measured)):
        if len(indices) == len(CONTROL):
            result[f"lin_b{band}_pct"] = lines.linearity_pct(CONTROL, points)
    return result


def table(bands, measured=None):
    """The tuning table as text: a row a band, a column a control point, in MHz; a point not run
    is a dash."""
    measured = measured or [tuple(range(len(CONTROL)))] * len(bands)
    head = "band " + "".join(f"{volts:>9.3f} V" for volts in CONTROL)
    rows = [head]
    for band, (points, indices) in enumerate(zip(bands, measured)):
        found = dict(zip(indices, points))
        rows.append(f"{band:>4} " + "".join(f"{found[k]:>9.1f}  " if k in found else f"{'-':>9}  "
                                            for k in range(len(CONTROL))))
    return "\n".join(rows) + "\n"


# THE LAW'S MEASURED TERMS
# The ring as the bench simulates it (the extraction, or the schematic), read from the cells' netlist.
Device = namedtuple("Device", "name nodes model params")
RING_CELL = "ring"
DUT = "xdut"                  # the top's instance in benches/vco.inc


def subcircuit(text, name):
    """Ports and instances of subcircuit `name` in a netlist, in lower case, continuations joined.

    Each instance is a Device: its name, its nodes, its model (the last word before the
    parameters) and its parameters as strings.
    """
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    ports, devices = None, []
    for line in joined:
        words = line.lower().split()
        if ports is None:
            if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
                ports = [word for word in words[2:] if "=" not in word]
            continue
        if words[0] == ".ends":
            return ports, devices
        if words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(positional) < 2:
                raise SimulationError(f"{name}: cannot read instance '{line[:60]}'")
            devices.append(Device(words[0], positional[:-1], positional[-1], params))
    raise SimulationError(f"no subcircuit {name} in the netlist" if ports is None else f"{name} has no .ends")


def is_mos(device, kind):
    return kind in device.model and len(device.nodes) == 4


def channel(device):
    """Drain and source of a MOS, in either order."""
    return {device.nodes[0], device.nodes[2]}


# MIM SHARE
# The capacitance that B0 and B1 switch onto each stage node: every cap_cmim whose lower plate a
# MOS gated by the band bit meets, at the corner's cap setting from a small .ac run of the kit's
# cap_cmim at the sizes found, over the band's characterised C_eff (the characterisation's runs).
MIM_MODEL = "cap_cmim"
MIM_FREQ = 1e6


def band_mims(ports, devices, bits=("b0", "b1"), ground="vss"):
    """The band MIMs of the ring: for each band bit, the (w, l, m) of every cap_cmim on an inner
    node (a plate) that an NMOS gated by that bit switches to VSS. The plates' bias devices, gated
    by the same bits between a stage node and its plate, switch nothing to VSS."""
    gates = {}
    for device in devices:
        if is_mos(device, "nmos") and device.nodes[1] in bits and ground in channel(device):
            for node in channel(device) - set(ports):
                gates.setdefault(node, set()).add(device.nodes[1])
    found = {bit: [] for bit in bits}
    for device in devices:
        if device.model != MIM_MODEL:
            continue
        switched = set().union(*(gates.get(node, set()) for node in device.nodes))
        if len(switched) > 1:
            raise SimulationError(f"{device.name} is switched by both band bits")
        for bit in switched:
            size = (device.params.get("w"), device.params.get("l"))
            if None in size:
                raise SimulationError(f"{device.name}: a cap_cmim without w and l")
            found[bit].append((*size, float(device.params.get("m", "1"))))
    for bit, caps in found.items():
        if not caps:
            raise SimulationError(f"no band MIM switched by {bit.upper()} in the ring")
    return [found[bit] for bit in bits]


def mim_deck_lines(sizes):
    """One AC source and one cap_cmim a size, and the control that writes each capacitance."""
    lines = [f".ac lin 1 {MIM_FREQ:g} {MIM_FREQ:g}"]
    for k, (width, length) in enumerate(sizes):
        lines += [f"vm{k} m{k} 0 dc 0 ac 1", f"xm{k} m{k} 0 {MIM_MODEL} w={width} l={length}"]
    lets = [f"let c{k} = -imag(i(vm{k}))/(2*pi*real(frequency))" for k in range(len(sizes))]
    vectors = " ".join(f"c{k}" for k in range(len(sizes)))
    return lines + [".control", "run", *lets, f"wrdata mim.txt {vectors}", ".endc"]


def read_mim(path, sizes):
    """{(w, l): capacitance in fF} from the .ac run's one-row table, the frequency before each value."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != 1 or len(rows[0]) != 2 * len(sizes):
        raise SimulationError(f"{path.name}: expected one row of {2 * len(sizes)} columns")
    try:
        values = np.array([float(word) for word in rows[0][1::2]]) * 1e15
    except ValueError:
        raise SimulationError(f"{path.name}: not a number in '{' '.join(rows[0])[:60]}'") from None
    if not np.all(np.isfinite(values) & (values > 0)):
        raise SimulationError(f"{path.name}: a capacitance that is not a positive number")
    return dict(zip(sizes, values))


def switched_ff(caps, femtofarads):
    """Capacitance that one band bit switches onto a stage node, in fF: its MIMs over the stages."""
    return sum(m * femtofarads[(width, length)] for width, length, m in caps) / STAGES


def mim_shares(bit0_ff, bit1_ff, ceff_ff):
    """Each band's switched MIM, B0·C(B0) + B1·C(B1), as a share of its C_eff, in %."""
    result = {"mim_bit0_ff": bit0_ff, "mim_bit1_ff": bit1_ff}
    if len(ceff_ff) != BANDS:
        raise SimulationError(f"{len(ceff_ff)} bands of C_eff, {BANDS} expected")
    for band, ceff in enumerate(ceff_ff):
        switched = (band & 1) * bit0_ff + (band >> 1) * bit1_ff
        if not 0 <= switched < ceff:
            raise SimulationError(f"band {band}: {switched:.1f} fF of MIM against C_eff {ceff:.1f} fF")
        result[f"mim_share_b{band}_pct"] = 100.0 * switched / ceff
    return result


# STARVER MARGIN
# Stage 3's PMOS starver while its inverter charges the stage node: V(VRING) - V(P3) and the
# device's own saturation voltage (PSP's vdss) at the instant the node crosses half the rail
# rising, over each point's window of periods. Band 0 at the top control and band 3 at the
# bottom, at the corners; only those two runs save the four vectors.
STAGE_NODE, STARVER_DRAIN = "n3", "p3"   # as the cell and the ring's layout labels name them
MARGIN_POINTS = {0: len(CONTROL) - 1, 3: 0}   # band: index into CONTROL
PROBE_FILE = "starver.txt"


def ring_instance(top=TOP):
    """Name of the ring's instance in the top and the top's net on its rail port."""
    for line in Path(top).read_text().splitlines():
        words = line.split(";")[0].split()
        if len(words) > 2 and words[0].lower().startswith("x") and words[-1].lower() == RING_CELL:
            return words[0].lower(), words[1].lower()
    raise SimulationError(f"{top}: no instance of {RING_CELL}")


def starver_probes(ports, devices, top=TOP):
    """The four vectors of the margin, in the order rail, stage node, starver drain, vdss.

    Fails unless the stage node and the starver's drain are there, with one PMOS between them
    (the inverter) and one PMOS from the drain to the rail port (the starver).
    """
    rail = ports[0] if ports else None
    inverters = [d for d in devices if is_mos(d, "pmos") and channel(d) == {STAGE_NODE, STARVER_DRAIN}]
    starvers = [d for d in devices if is_mos(d, "pmos") and channel(d) == {STARVER_DRAIN, rail}]
    if len(inverters) != 1 or len(starvers) != 1:
        raise SimulationError(f"the ring's netlist has {len(inverters)} PMOS from {STARVER_DRAIN} to "
                              f"{STAGE_NODE} and {len(starvers)} from {STARVER_DRAIN} to its rail {rail}: "
                              "one each expected")
    ring, net = ring_instance(top)
    inside = f"{DUT}.{ring}"
    # the kit's sg13_lv_pmos is a subcircuit around one PSP instance named N + the model's name
    device = f"@n.{inside}.{starvers[0].name}.n{starvers[0].model}[vdss]"
    return [f"v({DUT}.{net})", f"v({inside}.{STAGE_NODE})", f"v({inside}.{STARVER_DRAIN})", device]


def with_probes(body, vectors):
    """The tune deck's body saving and writing the probe vectors too, into PROBE_FILE."""
    lines = body.splitlines()
    runs = [k for k, line in enumerate(lines) if line.strip() == "run"]
    writes = [k for k, line in enumerate(lines) if line.strip().startswith("wrdata tune.txt")]
    if len(runs) != 1 or len(writes) != 1:
        raise SimulationError("the tune deck's control section needs one run and one wrdata tune.txt")
    probes = " ".join(vectors)
    lines.insert(writes[0] + 1, f"wrdata {PROBE_FILE} {probes}")
    lines.insert(runs[0], f"save {probes}")
    return "\n".join(lines) + "\n"


def starver_at_edges(time, rail, node, drain, vdsat, window):
    """Mean V_SD of the starver and its saturation voltage (V) at the rising crossings of half the
    rail by the stage node inside the window, one a period."""
    rises = edges.crossings(time, np.asarray(node) - 0.5 * np.asarray(rail), 0.0)
    inside = rises[(rises >= window[0]) & (rises < window[-1])]
    if len(inside) != len(window) - 1:
        raise SimulationError(f"the stage node rose {len(inside)} times in {len(window) - 1} periods")
    vsd = np.interp(inside, time, np.asarray(rail) - np.asarray(drain))
    return float(np.mean(vsd)), float(np.mean(np.interp(inside, time, vdsat)))


def starver_figures(cases):
    """Figures of the starver at each measured band, {band: (V_SD, V_dsat)} in V, and of the band
    with the least margin."""
    if not cases:
        raise SimulationError("no starver margin measured")
    result = {}
    for band, (vsd, vdsat) in cases.items():
        result.update({f"starver_vsd_b{band}_mv": 1e3 * vsd, f"starver_vdsat_b{band}_mv": 1e3 * vdsat,
                       f"starver_margin_b{band}_mv": 1e3 * (vsd - vdsat)})
    worst = min(cases, key=lambda band: cases[band][0] - cases[band][1])
    vsd, vdsat = cases[worst]
    result.update({"starver_vsd_mv": 1e3 * vsd, "starver_vdsat_mv": 1e3 * vdsat,
                   "starver_margin_mv": 1e3 * (vsd - vdsat), "starver_worst_band": worst})
    return result


def vtoi_line(header, netlist, folder):
    """G (uA/V) and I0 (uA) of the corner's vtoi, from its DC run over the control range."""
    deck = ngspice.write_deck(folder / "vtoi", "hagvco vtoi characterisation", header, netlist, [],
                              Path("benches/vtoi_char.sp").read_text())
    ngspice.run([deck])
    return model.vtoi_fit(*model.read_vtoi(deck.parent / "vtoi.txt"), CONTROL[0], CONTROL[-1])


def model_figures(bands, g_ua_per_v, i0_ua, char, settling, folder, note):
    """Writes the model's file, runs the model at the control points, and returns its figures:
    the V-to-I line, the error against the transistor points and where it is largest."""
    params = folder / MODEL_FILE
    params.write_text(model.params_text(g_ua_per_v, i0_ua, char, note, **settling))
    predicted = model.run_model(params, folder / "model", CONTROL[0], CONTROL[-1], len(CONTROL))
    (folder / "model_table.txt").write_text(table(predicted))
    error, band, point = model.model_error(predicted, bands)
    return {"g_ua_per_v": g_ua_per_v, "i0_ua": i0_ua, "model_err_pct": error,
            "model_worst_band": band, "model_worst_v": CONTROL[point]}


def tabulate(points, mhz):
    """The run's frequencies as bands[b] in control order, with measured[b] their CONTROL indices."""
    found = {}
    for (band, volts), value in zip(points, mhz):
        index = min(range(len(CONTROL)), key=lambda k: abs(CONTROL[k] - volts))
        if abs(CONTROL[index] - volts) > 1e-9 or (band, index) in found:
            raise ValueError(f"band {band} at {volts} V is not one tune point of its own")
        found[(band, index)] = value
    measured = [tuple(k for k in range(len(CONTROL)) if (band, k) in found) for band in range(BANDS)]
    return [[found[(band, k)] for k in indices] for band, indices in enumerate(measured)], measured


def vco_deck(folder, header, netlist, points, process, probes=None):
    """The whole VCO's run over points, writing the probe vectors too when given."""
    body = TUNE_BODY.read_text()
    return write_run(folder / "vco", header, netlist, points, process, "hagvco tune, every band in one run",
                     with_probes(body, probes) if probes else body)


def main():
    header, netlist, folder = ngspice.environment()
    vsup, process = float(os.environ["SIGNOFF_VDD"]), process_of()
    char_body = Path("benches/ring_char.sp").read_text()
    wire = ring_wire()
    # the characterisation and the settling feed no mismatch row, so they run at the corners only
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    characterising = not sample
    points = tune_points(sample)
    char_decks, mim_decks, probes = [], [], None
    if characterising:
        # the tree as the run starts
        note = f"tune bench at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, {model.commit_note()}"
        line = vtoi_line(header, netlist, folder)
        currents = model.char_currents(1e-6 * (line[1] + line[0] * CONTROL[0]),
                                       1e-6 * (line[1] + line[0] * CONTROL[-1]))
        # the law's terms from the ring that is simulated: its band MIMs and stage 3's starver
        ports, devices = subcircuit(netlist.read_text(), RING_CELL)
        mims = band_mims(ports, devices)
        sizes = sorted({(width, length) for caps in mims for width, length, _ in caps})
        probes = starver_probes(ports, devices)
        char_steps_of = [char_steps(band, currents, line, process) for band in range(BANDS)]
        for band, steps in enumerate(char_steps_of):
            params = f".param b0={band & 1} b1={band >> 1} tstop={steps[-1].end * 1e9:.4f}n"
            char_decks.append(ngspice.write_deck(folder / f"ring{band}",
                                                 f"hagvco ring characterisation, band {band}", header, netlist,
                                                 [params, wire, char_source(currents, steps)], char_body))
        mim_decks.append(ngspice.write_deck(folder / "mim", "hagvco band MIM capacitance", header, netlist,
                                            mim_deck_lines(sizes), ""))
    deck, steps = vco_deck(folder, header, netlist, points, process, probes)
    ngspice.run([deck] + char_decks + mim_decks)
    time, out, sense = read_table(deck.parent / TUNE_TABLE, 3).T
    rises = rising_edges(time, out, vsup)
    found = point_windows(rises, steps)
    bands, measured = tabulate(points, [edges.frequency(window) / 1e6 for window in found])
    (folder / "tune_table.txt").write_text(table(bands, measured))
    more = {}
    for band, indices in enumerate(measured):
        if len(indices) == len(CONTROL):
            drive = [edges.mean(time, sense, window[0], window[-1])
                     for window in (found[points.index((band, CONTROL[k]))] for k in indices)]
            more[f"b_b{band}_ns"] = fixed_part_ns(bands[band], drive)
    if characterising:
        probed = read_table(deck.parent / PROBE_FILE, 5).T
        margins = {band: starver_at_edges(*probed, found[points.index((band, CONTROL[k]))])
                   for band, k in MARGIN_POINTS.items()}
        settling = settling_figures(rises, steps, found)
        more.update(settling)
        char = []
        for band, (deck_b, steps_b) in enumerate(zip(char_decks, char_steps_of)):
            time_b, out_b, rail_current, shifter_current = read_table(deck_b.parent / "ring.txt", 4).T
            char.append(char_figures(time_b, out_b, rail_current, shifter_current, vsup, currents, steps_b))
            more.update({band_name(name, band): value for name, value in char[-1].items()})
        more.update({"ichar_lo_ua": 1e6 * currents[0], "ichar_hi_ua": 1e6 * currents[1]})
        more.update(model_figures(bands, *line, char, settling, folder, note))
        femtofarads = read_mim(mim_decks[0].parent / "mim.txt", sizes)
        more.update(mim_shares(switched_ff(mims[0], femtofarads), switched_ff(mims[1], femtofarads),
                               [figures_b["ceff_ff"] for figures_b in char]))
        more.update(starver_figures(margins))
    figures({**figures_of(bands, measured), **more})


# SETTLING BENCH
# The corner's schedule with long dwells: each point's later window of 16 periods begins 200 ns
# after the running start, 250 ns after a control step and 150 ns after a band change. Each step's
# single periods are read against it, and so is the window of 8 periods that tune reads after the
# process's settling.
LONG_SETTLES = {"start": 200e-9, "control": 250e-9, "band": 150e-9, "both": 250e-9}
LONG_PERIODS = 16
SETTLED_PCT = 0.05


def within_time(rises, at, before, final, window, span=1):
    """Time after `at` at which the single-period error (span 1) or the error of two neighbouring
    periods (span 2) last exceeds SETTLED_PCT of final."""
    return settling_time(rises, at, before, final, 1e-2 * SETTLED_PCT * final, window[-1], span)


def within_pair(rises, at, before, final, window):
    return within_time(rises, at, before, final, window, span=2)


def window_error_pct(rises, step, final, settle, periods=PERIODS):
    """Error in % against final (Hz) of the window of periods that begins after settle from the
    step, as tune reads it."""
    window = edges.settled_window(rises, step.start, step.end, periods=periods, settle=settle)
    return 100.0 * (edges.frequency(window) - final) / final


def largest(values, kind):
    """The value of largest magnitude of the steps of one kind, [(kind, value)], with its sign."""
    picked = [value for found, value in values if found == kind]
    if not picked:
        raise SimulationError(f"no {kind} step in the run to read")
    return max(picked, key=abs)


def settling_report(rises, steps, process):
    """The settling bench's table, a row a point, and its figures: from OUT's rising edges of the
    long-dwell run over steps, read against each point's later window. A single period moves by
    up to about 0.07% when the simulator places one edge late; two periods together do not."""
    found = point_windows(rises, steps, LONG_PERIODS)
    final = [edges.frequency(window) for window in found]
    single = [("start", within_time(rises, 0.0, None, final[0], found[0]))]
    single += step_settling(rises, steps, found, within_time)
    pair = [("start", within_pair(rises, 0.0, None, final[0], found[0]))]
    pair += step_settling(rises, steps, found, within_pair)
    taus = [("start", math.nan)] + step_settling(rises, steps, found, time_constant)
    read = [(step.kind, window_error_pct(rises, step, value, SETTLES[process][step.kind]))
            for step, value in zip(steps, final)]
    rows = ["step kind     band  control_v  f_mhz     settle_ns  settle2_ns  tau_ns  window_err_pct"]
    for k, (step, value) in enumerate(zip(steps, final)):
        rows.append(f"{k:>4} {step.kind:<8} {step.band:>4}  {step.volts:>9.3f}  {value / 1e6:>8.2f}  "
                    f"{single[k][1] * 1e9:>9.1f}  {pair[k][1] * 1e9:>10.1f}  {taus[k][1] * 1e9:>6.2f}  "
                    f"{read[k][1]:>+13.4f}")
    found = {"settle_start_ns": single[0][1], "settle2_start_ns": pair[0][1]}
    for name, kind in (("ctrl", "control"), ("band", "band")):
        found.update({f"settle_{name}_ns": slowest(single, kind), f"settle2_{name}_ns": slowest(pair, kind)})
    found = {name: 1e9 * value for name, value in found.items()}
    found.update({"tau_ctrl_ns": 1e9 * slowest(taus, "control"), "tau_band_ns": 1e9 * slowest(taus, "band"),
                  "window_err_start_pct": read[0][1], "window_err_ctrl_pct": largest(read, "control"),
                  "window_err_band_pct": largest(read, "band")})
    return rows, found


def settling_main():
    header, netlist, folder = ngspice.environment()
    vsup, process = float(os.environ["SIGNOFF_VDD"]), process_of()
    steps = plan(tune_points(sample=False), process, LONG_SETTLES, LONG_PERIODS)
    deck = ngspice.write_deck(folder / "vco", "hagvco tune settling, long dwells", header, netlist,
                              run_lines(steps), TUNE_BODY.read_text())
    ngspice.run([deck])
    time, out, _ = read_table(deck.parent / TUNE_TABLE, 3).T
    rows, found = settling_report(rising_edges(time, out, vsup), steps, process)
    (folder / "settling_table.txt").write_text("\n".join(rows) + "\n")
    figures(found)


if __name__ == "__main__":
    try:
        if sys.argv[1:] not in ([], ["settling"]):
            raise SimulationError(f"unknown arguments {' '.join(sys.argv[1:])}: none, or settling")
        settling_main() if sys.argv[1:] else main()
    except (SimulationError, KeyError, ValueError) as error:
        raise SystemExit(f"tune: {error}")
