"""Tune bench: four bands, five control points each, one ngspice run a band side by side.

Prints each frequency, the coverage and overlap figures, each band's linearity, and each band's
fixed part of the period from the fit 1/f = a/I + b. At a corner it also characterises vtoi and the
ring alone, writes the real-number model's file from them, and prints the model's error against
the twenty points, each band's MIM share of its node capacitance, and the PMOS starver's margin
at mid-edge.
"""

import os
import re
from collections import namedtuple
from pathlib import Path

import numpy as np

from . import edges, lines, model, ngspice
from .spiceout import SimulationError, figures, read_table

CONTROL = (0.15, 0.225, 0.30, 0.375, 0.45)
BANDS = 4
START_SETTLE = 80e-9  # the first point settles at least 80 ns after the running start
STEP_SETTLE = 80e-9   # each later point settles at least 80 ns after its control step
CHAR_SETTLE = 30e-9   # the ring alone on its ideal sources settles faster
PERIODS = 8           # periods averaged for one point
EDGE = 1e-9           # control steps, through the 1 kohm source

# Slowest frequency, at 0.15 V, that each band's windows must hold (MHz): 0.8 times the slowest
# corner's (ss_cold) on the schematic, room for the extracted ring. Each later point's floor is
# raised by FLOOR_RISE a step of 75 mV, to 1.8 times at 0.45 V; from 0.15 to 0.45 V the bands rise
# 1.82 (band 0, ss_hot) to 2.15 times (band 3, ss_cold) at the four corners of the full run of
# 6b5b289, and the floor's 0.8 leaves room below that. Each window is sized to its point's floor,
# so a corner or sample below it makes the bench fail, never read short.
FLOOR_MHZ = (358.0, 246.0, 186.0, 150.0)
FLOOR_RISE = 0.2
FLOOR_STEP = 0.075


def floor_mhz(band, volts):
    """The slowest frequency that the window of a band's point at volts must hold."""
    return FLOOR_MHZ[band] * (1 + FLOOR_RISE * (volts - CONTROL[0]) / FLOOR_STEP)


def dwell(band, volts=CONTROL[0], settle=STEP_SETTLE):
    """Length of one control point of a band: its settling, then PERIODS periods and one spare."""
    period = 1e-6 / floor_mhz(band, volts)
    return max(settle, edges.SETTLE_PERIODS * period) + (PERIODS + 1) * period


def ends_of(band, control):
    """End time of each control point of a band's run: the first from the running start."""
    found, end = [], START_SETTLE - STEP_SETTLE
    for volts in control:
        end += dwell(band, volts)
        found.append(end)
    return found


def schedule(band, control=CONTROL):
    """Start time of each control point of a band: the first from zero, the later ones at their
    steps."""
    return [0.0] + ends_of(band, control)[:-1]


def staircase(band, control=CONTROL):
    """The control source: a PWL staircase over the control points."""
    starts = schedule(band, control)
    points = [f"0 {control[0]}"]
    for start, before, after in zip(starts[1:], control, control[1:]):
        points.append(f"{start:.4g} {before}")
        points.append(f"{start + EDGE:.4g} {after}")
    return f"vctl vctrl_src 0 pwl({' '.join(points)})"


def stop_time(band, control=CONTROL):
    """End of a band's run over its control points."""
    return ends_of(band, control)[-1]


def windows(time, out, vsup, band, control=CONTROL):
    """The settled window of edges of each control point of one band's run."""
    rises = edges.crossings(time, out, 0.5 * vsup)
    starts = schedule(band, control)
    ends = ends_of(band, control)
    found = []
    for k, (start, end) in enumerate(zip(starts, ends)):
        settle_from = START_SETTLE - STEP_SETTLE if k == 0 else start
        found.append(edges.settled_window(rises, settle_from, end, periods=PERIODS, settle=STEP_SETTLE))
    return found


def band_frequencies(time, out, vsup, band):
    """The five settled frequencies of one band's run, in MHz."""
    return [edges.frequency(window) / 1e6 for window in windows(time, out, vsup, band)]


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


def char_dwell(band):
    """Length of one characterisation point: its settling, then PERIODS periods and one spare."""
    return dwell(band, settle=CHAR_SETTLE)


def char_source(band, currents):
    """ICTL's staircase over the two characterisation currents, stepping at the band's dwell."""
    low, high = currents
    step = char_dwell(band)
    return f"ICHAR 0 ictl pwl(0 {low:.4g} {step:.4g} {low:.4g} {step + EDGE:.4g} {high:.4g})"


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


def char_figures(time, out, rail_current, shifter_current, vsup, band, currents):
    """Characterisation figures of one band's run at the two bias currents."""
    rises = edges.crossings(time, out, 0.5 * vsup)
    step = char_dwell(band)
    mhz, current = [], []
    for start in (0.0, step):
        window = edges.settled_window(rises, start, start + step, periods=PERIODS, settle=CHAR_SETTLE)
        mhz.append(edges.frequency(window) / 1e6)
        current.append(-edges.mean(time, rail_current - shifter_current, window[0], window[-1]))
    return characterise(mhz, current, currents)


def band_name(name, band):
    """A figure's name for one band: the band goes before the unit (t0_ns to t0_b2_ns)."""
    stem, unit = name.rsplit("_", 1) if "_" in name else (name, "")
    return f"{stem}_b{band}_{unit}" if unit else f"{stem}_b{band}"


# A mismatch sample feeds only the mismatch rows: coverage and overlap, which read each band's two
# ends, and the linearity of bands 1 and 2. So in a sample the outer bands run their ends alone.
SAMPLE_FULL_BANDS = (1, 2)
ENDS = (0, len(CONTROL) - 1)


def points_of(band, sample):
    """Indices into CONTROL of the points that a band's run measures."""
    return ENDS if sample and band not in SAMPLE_FULL_BANDS else tuple(range(len(CONTROL)))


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
MARGIN_POINTS = {0: len(CONTROL) - 1, 3: 0}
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


def model_figures(bands, g_ua_per_v, i0_ua, char, folder, note):
    """Writes the model's file, runs the model at the control points, and returns its figures:
    the V-to-I line, the error against the transistor points and where it is largest."""
    params = folder / MODEL_FILE
    params.write_text(model.params_text(g_ua_per_v, i0_ua, char, note))
    predicted = model.run_model(params, folder / "model", CONTROL[0], CONTROL[-1], len(CONTROL))
    (folder / "model_table.txt").write_text(table(predicted))
    error, band, point = model.model_error(predicted, bands)
    return {"g_ua_per_v": g_ua_per_v, "i0_ua": i0_ua, "model_err_pct": error,
            "model_worst_band": band, "model_worst_v": CONTROL[point]}


def main():
    header, netlist, folder = ngspice.environment()
    vsup = float(os.environ["SIGNOFF_VDD"])
    body = Path("benches/tune.sp").read_text()
    char_body = Path("benches/ring_char.sp").read_text()
    wire = ring_wire()
    # the characterisation feeds no mismatch row, so it runs at the corners only
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    characterising = not sample
    if characterising:
        # the tree as the run starts
        note = f"tune bench at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, {model.commit_note()}"
        g_ua_per_v, i0_ua = vtoi_line(header, netlist, folder)
        currents = model.char_currents(1e-6 * (i0_ua + g_ua_per_v * CONTROL[0]),
                                       1e-6 * (i0_ua + g_ua_per_v * CONTROL[-1]))
        # the law's terms from the ring that is simulated: its band MIMs and stage 3's starver
        ports, devices = subcircuit(netlist.read_text(), RING_CELL)
        mims = band_mims(ports, devices)
        sizes = sorted({(width, length) for caps in mims for width, length, _ in caps})
        probes = starver_probes(ports, devices)
    measured = [points_of(band, sample) for band in range(BANDS)]
    decks, char_decks = [], []
    for band, indices in enumerate(measured):
        control = [CONTROL[k] for k in indices]
        params = f".param b0={band & 1} b1={band >> 1} tstop={stop_time(band, control):.4g}"
        probed = characterising and band in MARGIN_POINTS
        decks.append(ngspice.write_deck(folder / f"band{band}", f"hagvco tune, band {band}", header, netlist,
                                        [params, staircase(band, control)],
                                        with_probes(body, probes) if probed else body))
        if not characterising:
            continue
        params = f".param b0={band & 1} b1={band >> 1} tstop={2 * char_dwell(band):.4g}"
        char_decks.append(ngspice.write_deck(folder / f"ring{band}", f"hagvco ring characterisation, band {band}",
                                             header, netlist, [params, wire, char_source(band, currents)], char_body))
    mim_decks = [ngspice.write_deck(folder / "mim", "hagvco band MIM capacitance", header, netlist,
                                    mim_deck_lines(sizes), "")] if characterising else []
    ngspice.run(decks + char_decks + mim_decks)
    bands, more, margins = [], {}, {}
    for band, (deck, indices) in enumerate(zip(decks, measured)):
        time, out, sense = read_table(deck.parent / "tune.txt", 3).T
        found = windows(time, out, vsup, band, [CONTROL[k] for k in indices])
        bands.append([edges.frequency(window) / 1e6 for window in found])
        if len(indices) == len(CONTROL):
            drive = [edges.mean(time, sense, window[0], window[-1]) for window in found]
            more[f"b_b{band}_ns"] = fixed_part_ns(bands[-1], drive)
        if characterising and band in MARGIN_POINTS:
            window = found[indices.index(MARGIN_POINTS[band])]
            margins[band] = starver_at_edges(*read_table(deck.parent / PROBE_FILE, 5).T, window)
    (folder / "tune_table.txt").write_text(table(bands, measured))
    if characterising:
        char = []
        for band, deck in enumerate(char_decks):
            time, out, rail_current, shifter_current = read_table(deck.parent / "ring.txt", 4).T
            char.append(char_figures(time, out, rail_current, shifter_current, vsup, band, currents))
            more.update({band_name(name, band): value for name, value in char[-1].items()})
        more.update({"ichar_lo_ua": 1e6 * currents[0], "ichar_hi_ua": 1e6 * currents[1]})
        more.update(model_figures(bands, g_ua_per_v, i0_ua, char, folder, note))
        femtofarads = read_mim(mim_decks[0].parent / "mim.txt", sizes)
        more.update(mim_shares(switched_ff(mims[0], femtofarads), switched_ff(mims[1], femtofarads),
                               [figures_b["ceff_ff"] for figures_b in char]))
        more.update(starver_figures(margins))
    figures({**figures_of(bands, measured), **more})


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        raise SystemExit(f"tune: {error}")
