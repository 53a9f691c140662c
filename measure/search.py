"""Search bench: the band search of rtl/ inside ngspice (d_cosim with Icarus) against the whole
transistor VCO, W = 32, control held at 0.30 V.

The four bands at 0.30 V are measured first, as the tune bench measures them. Their counts set this
corner's target: the whole count nearest 600 MHz's that lies at least 1.5 counts from the midpoint
of every two neighbouring bands' counts, so the search's choice never rests on a count's rounding.
The logic is then compiled with that target and the search runs from the running start.

Prints the target count, its frequency and its margin (counts from the nearest midpoint), the final
code on the band pins, the band whose count is nearest the target, their distance code_err, the
search's final count, and the four frequencies.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import edges, ngspice, tune
from .spiceout import SimulationError, figures, read_table

TARGET_MHZ = 600.0
MIN_MARGIN = 1.5      # counts between the target and every midpoint of neighbouring bands: each count
                      # is within one of its exact value, so two bands' sum is within two of theirs,
                      # and the search compares that sum with twice the target (2 x 1.5 = 3 > 2)
WINDOW = 32           # W, reference cycles a window
SETTLE_CYCLES = 1     # a band change to its window: two cycles, 50 ns, at least 40 ns and 8 periods
REF_PERIOD = 25e-9    # 40 MHz
PRESCALE = 16
CONTROL = 0.30
BANDS = 4
RUN_SETTLE = 125e-9   # the first window opens this long after the running start (benches/running.inc),
                      # which holds band 0 within 0.02% from 105 ns at ss_hot and sooner elsewhere
RELEASE_LEAD = 2.5    # reference cycles from reset's release to the edge that sees start: the
                      # reference domain leaves reset on its second edge; the prescaled one on its
                      # second too, long before the window reaches it
WINDOWS = 3           # at most, where the nearest band needs band 0 measured
CLOSE_CYCLES = 10     # bound on a window's close: two prescaled edges, then two reference cycles
RESET_AT = 2.5e-9     # reset falls from high: the logic sees an input only when it changes
COUNT_SLACK = 1.5     # the count against OUT's edges: one for the window's phase, half for rounding
TOP = "search_top"
REVERSAL = re.compile(r"^Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!\s*$", re.M)
MAX_REVERSAL = 20e-12  # the step cap of the deck's .tran
RESULT = re.compile(r"^search_result code=(\d+) count=(\d+) target=(\d+) window=(\d+) at_ns=([\d.]+)\s*$", re.M)


def timeline():
    """(reset release, start, stop bound) of the search run, in s.

    The search sees start on a rising reference edge and opens its first window SETTLE_CYCLES + 1
    cycles later, which must be RUN_SETTLE after the running start or more; reset and start change
    half a cycle before the edges that sample them, reset RELEASE_LEAD cycles ahead and after
    RESET_AT. The reference rises at every REF_PERIOD, as stimulus() writes it.
    """
    settled = RUN_SETTLE / REF_PERIOD - (SETTLE_CYCLES + 1)
    released = RESET_AT / REF_PERIOD + RELEASE_LEAD
    seen = np.ceil(max(settled - 1e-9, released + 1e-9)) * REF_PERIOD
    stop = seen + (WINDOWS * (SETTLE_CYCLES + 1 + WINDOW + CLOSE_CYCLES) + 2) * REF_PERIOD
    return seen - RELEASE_LEAD * REF_PERIOD, seen - 0.5 * REF_PERIOD, stop


def count_of(mhz, window=WINDOW):
    """Prescaled edges in a window at mhz, exact: f*W/(16*40 MHz)."""
    return mhz * 1e6 * window * REF_PERIOD / PRESCALE


def mhz_of(count, window=WINDOW):
    """The frequency whose window holds count prescaled edges."""
    return count * PRESCALE / (window * REF_PERIOD) / 1e6


def target_count(mhz=TARGET_MHZ, window=WINDOW):
    """Prescaled edges in a window at mhz: f*W/(16*40 MHz), rounded."""
    return int(round(count_of(mhz, window)))


def band_counts(counts):
    """The four bands' counts as an array, band 0 the fastest, each slower band counting less."""
    counts = np.asarray(counts, float)
    if counts.shape != (BANDS,) or np.any(~np.isfinite(counts)) or np.any(counts <= 0):
        raise SimulationError(f"need {BANDS} positive counts, got {list(counts)}")
    if np.any(np.diff(counts) >= 0):
        raise SimulationError(f"the bands' counts {list(np.round(counts, 3))} do not fall from band 0 to band 3")
    return counts


def target_margin(counts, target):
    """Counts from target to the nearest midpoint of two neighbouring bands' counts."""
    counts = band_counts(counts)
    return float(np.min(np.abs(target - (counts[:-1] + counts[1:]) / 2)))


def choose_target(counts, wanted, margin=MIN_MARGIN):
    """(target, its margin): the whole count nearest wanted whose margin is at least `margin`.

    Of two as near, the one with the larger margin, then the lower. Only counts from 1 to twice
    wanted are taken; none there fails.
    """
    counts = band_counts(counts)
    if not (np.isfinite(wanted) and wanted >= 1):
        raise SimulationError(f"the wanted count {wanted} is not a count of one or more")
    found = []
    for target in range(1, int(np.floor(2 * wanted)) + 1):
        room = target_margin(counts, target)
        if room >= margin - 1e-9:
            found.append((abs(target - wanted), -room, target))
    if not found:
        raise SimulationError(f"no count from 1 to {2 * wanted:g} lies {margin} counts from every midpoint "
                              f"of the bands' counts {list(np.round(counts, 3))}")
    _, room, target = min(found)
    return target, -room


def nearest(mhz, target=TARGET_MHZ):
    """The band whose frequency is nearest the target; mhz[b] is band b's."""
    mhz = np.asarray(mhz, float)
    if mhz.shape != (BANDS,) or np.any(~np.isfinite(mhz)) or np.any(mhz <= 0):
        raise SimulationError(f"need {BANDS} positive frequencies, got {list(mhz)}")
    return int(np.argmin(np.abs(mhz - target)))


def pin_level(volts, vsup, name):
    """A band pin's settled logic level: within 10% of a rail, else the run is void."""
    if volts < 0.1 * vsup:
        return 0
    if volts > 0.9 * vsup:
        return 1
    raise SimulationError(f"{name} at {volts:.3f} V is no logic level at the end of the search")


def pin_code(table, vsup):
    """The code on the VCO's band pins at the end of the search run, from its table
    (time, out, b1, b0, hold, done, window); done must have risen by then."""
    _, _, b1, b0, _, done, _ = np.asarray(table, float).T
    if done[-1] < 0.5:
        raise SimulationError("the search never raised done")
    return 2 * pin_level(b1[-1], vsup, "B1") + pin_level(b0[-1], vsup, "B0")


def check_hold(table, start):
    """hold must stay high from a cycle after start until done."""
    time, _, _, _, hold, done, _ = np.asarray(table, float).T
    finished = time[np.argmax(done > 0.5)]
    during = (time > start + REF_PERIOD) & (time < finished - 1e-9)
    if not np.any(during) or np.any(hold[during] < 0.5):
        raise SimulationError("hold fell before done")


def last_window(table, vsup):
    """(MHz of OUT over the search's last window, the count that its edges make)."""
    time, out, _, _, _, _, window = np.asarray(table, float).T
    opens = edges.crossings(time, window, 0.5)
    closes = edges.crossings(time, window, 0.5, rising=False)
    if len(opens) == 0 or len(closes) == 0 or closes[-1] < opens[-1]:
        raise SimulationError("no whole window in the search run")
    rises = edges.crossings(time, out, 0.5 * vsup)
    inside = rises[(rises >= opens[-1]) & (rises <= closes[-1])]
    if len(inside) < 2 * PRESCALE:
        raise SimulationError(f"{len(inside)} OUT edges in the last window")
    mhz = edges.frequency(inside) / 1e6
    return mhz, mhz * 1e6 * (closes[-1] - opens[-1]) / PRESCALE


def logic_result(text):
    """(code, count, target, window, done in ns) that the search's wrapper printed once at done."""
    found = RESULT.findall(text)
    if len(found) != 1:
        raise SimulationError(f"the search printed its result {len(found)} times, once expected")
    code, count, target, window, at_ns = found[0]
    return int(code), int(count), int(target), int(window), float(at_ns)


def judge(pins, logic, mhz, wave, target, window=WINDOW):
    """The figures of one corner from the code on the pins, the logic's result, the four
    frequencies at 0.30 V, (MHz, count) of OUT's edges over the last window, and the target count
    that the logic was compiled with; the band nearest is the one whose count is nearest it."""
    code, count, logic_target, logic_window, at_ns = logic
    if code != pins:
        raise SimulationError(f"the logic ended on code {code}, the band pins on {pins}")
    if (logic_target, logic_window) != (target, window):
        raise SimulationError(f"the logic ran target {logic_target} over W = {logic_window}, "
                              f"the bench asked {target} over {window}")
    last_mhz, edges_count = wave
    if abs(count - edges_count) > COUNT_SLACK:
        raise SimulationError(f"the logic counted {count}, OUT's edges make {edges_count:.1f}")
    best = nearest(mhz, mhz_of(target, window))
    result = {"target_count": target, "target_mhz": mhz_of(target, window),
              "target_margin": target_margin([count_of(f, window) for f in mhz], target),
              "code": pins, "nearest": best, "code_err": abs(pins - best), "count": count,
              "count_edges": edges_count, "f_last_mhz": last_mhz, "t_done_us": at_ns * 1e-3}
    result.update({f"f_mid_b{band}_mhz": value for band, value in enumerate(mhz)})
    return result


def compile_design(folder, target, root=Path(".")):
    """search.vvp in folder: the wrapper around every SystemVerilog file of rtl/, with W, the
    settling and the target count tied."""
    sources = sorted((root / "rtl").glob("*.sv"))
    if not sources:
        raise SimulationError("no band search in rtl/")
    folder.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-s", TOP, f"-P{TOP}.W={WINDOW}", f"-P{TOP}.SETTLE={SETTLE_CYCLES}",
               f"-P{TOP}.TARGET={int(target)}",
               "-o", str(folder / "search.vvp"), str(root / "benches/search_top.sv"), *map(str, sources)]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("iverilog is not on the PATH") from None
    if done.returncode != 0:
        raise SimulationError(f"iverilog: {(done.stderr or done.stdout).strip()[:400]}")


def stimulus(release, start, stop):
    """d_source lines for (reference, reset, start): the reference rises at every REF_PERIOD from
    REF_PERIOD on and falls half a period before; reset is high at zero, low from RESET_AT to
    release; start rises at start. Release and start must each fall on a falling reference edge."""
    half = REF_PERIOD / 2
    for name, at in (("release", release), ("start", start)):
        if abs(at / half - round(at / half)) > 1e-6 or round(at / half) % 2 == 0:
            raise SimulationError(f"{name} at {at * 1e9:.3f} ns is not on a falling reference edge")
    if not RESET_AT < release < start < stop:
        raise SimulationError("reset, release, start and stop out of order")
    times = sorted({0.0, RESET_AT} | {k * half for k in range(1, int(stop / half) + 1)})
    lines = []
    for time in times:
        clock = 1 if time == 0 else int(round(time / half)) % 2 == 0
        reset = 0 if RESET_AT <= time < release - 1e-15 else 1
        go = 1 if time >= start - 1e-15 else 0
        lines.append(f"{time:.6e} {clock:d}s {reset}s {go}s")
    return "\n".join(lines) + "\n"


def screen_reversals(text):
    """The log without Icarus's time reversals, each checked to be shorter than one step.

    When ngspice rejects a step after the logic has run to its end, it retries from before the
    logic's time, and the shim reports the difference. Within one step (20 ps) it moves no count
    of a window, whose edges the bench checks against OUT's; a longer one voids the run."""
    for found in REVERSAL.finditer(text):
        ahead, back = (float(value) for value in found.groups())
        if not 0 <= ahead - back <= MAX_REVERSAL:
            raise SimulationError(f"the logic ran {(ahead - back) * 1e12:.1f} ps ahead of ngspice at "
                                  f"{back * 1e9:.3f} ns")
    return REVERSAL.sub("", text)


def band_frequencies(header, netlist, folder, vsup):
    """Each band's frequency at CONTROL in MHz, as the tune bench measures its points: one run from
    the running start, the bands one after another by band changes (bands 0 to 3)."""
    deck, steps = tune.write_run(folder / "bands", header, netlist, [(band, CONTROL) for band in range(BANDS)],
                                 tune.process_of(), "hagvco bands at mid control")
    ngspice.run([deck])
    return tune.read_run(deck, steps, vsup)


def main():
    header, netlist, folder = ngspice.environment()
    vsup = float(os.environ["SIGNOFF_VDD"])
    mhz = band_frequencies(header, netlist, folder, vsup)
    target, margin = choose_target([count_of(f) for f in mhz], count_of(TARGET_MHZ))
    print(f"search: target count {target} ({mhz_of(target):.1f} MHz), {margin:.2f} counts from the nearest "
          f"midpoint; bands count {', '.join(f'{count_of(f):.2f}' for f in mhz)}", file=sys.stderr)
    compile_design(folder / "search", target)
    release, start, stop = timeline()
    (folder / "search/stimulus.txt").write_text(stimulus(release, start, stop))
    deck = ngspice.write_deck(folder / "search", "hagvco closed-loop band search", header, netlist,
                              [f".param tstop={stop:.4g}"], Path("benches/search.sp").read_text())
    ngspice.run([deck], screen_reversals)
    table = read_table(deck.parent / "search.txt", 7)
    check_hold(table, start)
    logic = logic_result(deck.with_suffix(".log").read_text(errors="replace"))
    figures(judge(pin_code(table, vsup), logic, mhz, last_window(table, vsup), target))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, ValueError) as error:
        raise SystemExit(f"search: {error}")
