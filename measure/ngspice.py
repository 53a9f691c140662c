"""Decks of the command benches, written from signoff's header and cells, run side by side."""

import os
import subprocess
from pathlib import Path

from .spiceout import SimulationError, check_log


def environment():
    """signoff's header and cells, and the folder to work in; all three must be given."""
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run this through signoff") from None


def write_deck(folder, title, header, netlist, lines, body):
    """A deck in its own folder: header, cells, the bench body, then the run's own lines.

    The run's lines come last because a later .param wins over the body's defaults.
    """
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text("\n".join([title, f'.include "{header}"', f'.include "{netlist}"', body, *lines, ".end"]) + "\n")
    return deck


def run(decks, screen=None):
    """Run each deck in its own folder as a single-thread ngspice process, all at once.

    screen, when given, takes a log's text and returns it without the lines that it has judged
    harmless (raising on any it finds harmful), before the log is checked for errors.
    """
    running = []
    for deck in decks:
        log = open(deck.with_suffix(".log"), "w")
        running.append((deck, log, subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                                    stdout=log, stderr=subprocess.STDOUT)))
    failures = []
    for deck, log, process in running:
        code = process.wait()
        log.close()
        text = deck.with_suffix(".log").read_text(errors="replace")
        try:
            check_log(screen(text) if screen else text, f"{deck.parent.name}/{deck.name}")
            if code != 0:
                raise SimulationError(f"{deck.parent.name}/{deck.name}: ngspice exit code {code}")
        except SimulationError as error:
            failures.append(str(error))
    if failures:
        raise SimulationError("; ".join(failures))
