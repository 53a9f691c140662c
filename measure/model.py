"""The real-number model's figures from the tune bench, and the model's run in Icarus.

The model's period of band b is T = N*C_b*V_eff,b/I + T0_b with I = K*(I0 + G*Vctrl). G and I0 are
the line of ICTL against VCTRL from a DC run of vtoi; the band figures come from the ring alone at
two bias currents (measure.tune.characterise).
"""

import subprocess
from pathlib import Path

import numpy as np

from . import lines
from .spiceout import SimulationError, read_table

MODEL = Path("model/hagvco_model.sv")
SWEEP = Path("model/hagvco_sweep.sv")
BANDS = 4
BAND_FIGURES = ("ceff_ff", "veff_v", "t0_ns")
TIMEOUT_S = 60


# V-TO-I
def vtoi_fit(vctrl, ictl, low, high):
    """G in uA/V and I0 in uA: the least-squares line of ICTL (A) against VCTRL (V) over the
    points from low to high."""
    vctrl, ictl = np.asarray(vctrl, float), np.asarray(ictl, float)
    inside = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
    if np.count_nonzero(inside) < 3:
        raise SimulationError(f"the V-to-I fit needs three or more points from {low} to {high} V")
    slope, intercept = lines.fit(vctrl[inside], ictl[inside])
    if slope <= 0:
        raise SimulationError("ICTL does not rise with VCTRL")
    return slope * 1e6, intercept * 1e6


def read_vtoi(path):
    """(VCTRL, ICTL) of the DC run's table; ICTL is the current into the ring's diode copy."""
    vctrl, current = read_table(path, 2).T
    return vctrl, current


# CHARACTERISATION CURRENTS
def char_currents(low, high):
    """The two bias currents of the ring's characterisation, inside the control current range.

    The period against x = 1/I bends, so a line through two points errs by about c*(x - xa)*(x - xb)
    between and beyond them, and relative to T (about a*x) by c*(x - xa)*(x - xb)/x. Over x1..x2 that
    is least, and equal at both ends and at sqrt(x1*x2) with the opposite sign, for
    xa*xb = x1*x2 and xa + xb = (sqrt(x1) + sqrt(x2))**2 / 2: half the error of the two ends.
    """
    if not 0 < low < high:
        raise SimulationError(f"the control current range {low:.3g} to {high:.3g} A is not a rising positive range")
    x1, x2 = 1 / high, 1 / low
    total, product = 0.5 * (np.sqrt(x1) + np.sqrt(x2)) ** 2, x1 * x2
    root = np.sqrt(total ** 2 - 4 * product)
    xa, xb = 0.5 * (total + root), 0.5 * (total - root)
    return 1 / xa, 1 / xb


# MODEL FILE
def params_text(g_ua_per_v, i0_ua, bands, note, tau_ctrl_ns, tau_band_ns):
    """The model's file: a comment line, then one "name = value" line a figure.

    bands[b] holds the band's characterisation figures (ceff_ff, veff_v, t0_ns and others);
    tau_ctrl_ns and tau_band_ns are the VCO's settling after a control step and after a band
    change, each as a first-order time constant (measure.tune.time_constant).
    """
    if len(bands) != BANDS:
        raise SimulationError(f"the model needs {BANDS} bands, got {len(bands)}")
    taus = {"tau_ctrl_ns": tau_ctrl_ns, "tau_band_ns": tau_band_ns}
    for name, value in taus.items():
        if not (np.isfinite(value) and value > 0):
            raise SimulationError(f"{name} is {value}: a settling time constant must be a positive number")
    rows = [f"# {note}", f"g_ua_per_v = {g_ua_per_v:.6g}", f"i0_ua = {i0_ua:.6g}",
            *(f"{name} = {value:.6g}" for name, value in taus.items())]
    for band, found in enumerate(bands):
        for name in BAND_FIGURES:
            stem, unit = name.rsplit("_", 1)
            if name not in found or not np.isfinite(found[name]):
                raise SimulationError(f"band {band} lacks {name}")
            rows.append(f"{stem}_b{band}_{unit} = {found[name]:.6g}")
    return "\n".join(rows) + "\n"


def commit_note():
    """The commit that the run is made at, and whether the tree differs from it; the copies of
    earlier runs' model files in model/corners are outputs and do not count."""
    try:
        top = subprocess.run(["git", "rev-parse", "--show-toplevel"], capture_output=True, text=True, timeout=30)
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, timeout=30)
        status = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!model/corners"],
                                capture_output=True, text=True, timeout=30)
    except (FileNotFoundError, subprocess.TimeoutExpired):
        return "commit unknown"
    # a copy inside another tree (a patched copy under build/) is not that tree's commit
    if top.returncode != 0 or Path(top.stdout.strip()).resolve() != Path.cwd().resolve():
        return "commit unknown"
    if head.returncode != 0 or status.returncode != 0:
        return "commit unknown"
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if status.stdout.strip() else "")


# ICARUS RUN
def run_model(params, folder, low, high, count):
    """The model's frequencies in MHz, [band][point], at count control points from low to high V,
    each measured by the sweep bench from the model's clock edges."""
    params, folder = Path(params).resolve(), Path(folder)
    if not params.is_file():
        raise SimulationError(f"{params} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    sim = folder / "hagvco_sweep.vvp"
    try:
        built = subprocess.run(["iverilog", "-g2012", "-o", str(sim), str(MODEL), str(SWEEP)],
                               capture_output=True, text=True, timeout=TIMEOUT_S)
        if built.returncode != 0:
            raise SimulationError(f"iverilog: {built.stderr.strip()[:300]}")
        ran = subprocess.run(["vvp", "-n", str(sim), f"+hagvco_params={params}", f"+vlo={low}", f"+vhi={high}",
                              f"+count={count}"], capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as missing:
        raise SimulationError(f"{missing.filename} is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"the model run took over {TIMEOUT_S} s") from None
    (folder / "model_run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr:
        raise SimulationError(f"vvp: {(ran.stdout + ran.stderr).strip()[-300:]}")
    return parse_sweep(ran.stdout, low, high, count)


def parse_sweep(text, low, high, count):
    """[band][point] in MHz from the sweep bench's "band control_v f_hz" lines; every band at every
    control point, in order, or it fails."""
    want = [(band, low + (high - low) * k / (count - 1)) for band in range(BANDS) for k in range(count)]
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or not words[0].isdigit():
            continue
        try:
            found.append((int(words[0]), float(words[1]), float(words[2])))
        except ValueError:
            raise SimulationError(f"model run: unreadable line '{line.strip()[:60]}'") from None
    if len(found) != len(want):
        raise SimulationError(f"model run: {len(found)} points, {len(want)} expected")
    for (band, volts, hertz), (want_band, want_volts) in zip(found, want):
        if band != want_band or abs(volts - want_volts) > 1e-5 or not hertz > 0:
            raise SimulationError(f"model run: point band {band} at {volts} V reads {hertz} Hz")
    return [[hertz / 1e6 for _, _, hertz in found[band * count:(band + 1) * count]] for band in range(BANDS)]


# ERROR AGAINST THE TRANSISTORS
def model_error(model_mhz, transistor_mhz):
    """The largest |f_model - f_transistors| / f_transistors in %, with its band and point index."""
    model_mhz, transistor_mhz = np.asarray(model_mhz, float), np.asarray(transistor_mhz, float)
    if model_mhz.shape != transistor_mhz.shape or model_mhz.size == 0:
        raise SimulationError(f"model points {model_mhz.shape} against transistor points {transistor_mhz.shape}")
    if not np.all(transistor_mhz > 0) or not np.all(np.isfinite(model_mhz)):
        raise SimulationError("a frequency is not a positive number")
    error = 100 * np.abs(model_mhz - transistor_mhz) / transistor_mhz
    band, point = np.unravel_index(np.argmax(error), error.shape)
    return float(error[band, point]), int(band), int(point)
