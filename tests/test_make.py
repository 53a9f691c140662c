import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def fresh_copy(destination):
    """The tracked files alone, as a fresh clone has them: no build/, no venv, no layout."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    for name in listed.stdout.decode().split("\0"):
        if name and (ROOT / name).is_file():
            target = destination / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, target)


def planned(folder, goal):
    """The commands that make would run for goal, in order, without running them."""
    done = subprocess.run(["make", "-n", goal], cwd=folder, capture_output=True, text=True)
    if done.returncode:
        pytest.fail(f"make -n {goal} failed: {done.stderr.strip()}")
    return done.stdout.splitlines()


def first(commands, text):
    found = [index for index, line in enumerate(commands) if text in line]
    assert found, f"no command with {text!r}"
    return found[0]


def test_typical_builds_what_it_simulates_in_a_fresh_clone(tmp_path):
    # every row simulates the extracted ring and the drawn level shifter, so both layouts and the
    # ring's merged extraction must come before the first simulation
    fresh_copy(tmp_path)
    assert not (tmp_path / "build").exists()
    commands = planned(tmp_path, "typical")
    simulation = first(commands, "signoff sim")
    for step in ("-m venv", "layout/ring.py", "layout/lshift.py", "signoff extract layout/extract.toml",
                 "layout/merge_fingers.py"):
        assert first(commands, step) < simulation, step


def test_plan_check_fails_on_a_missing_step(tmp_path):
    commands = ["python3 -m venv build/venv", "signoff sim signoff/hagvco.toml func --corner tt"]
    with pytest.raises(AssertionError):
        first(commands, "signoff extract")
    assert first(commands, "signoff sim") == 1


def test_layout_builds_in_a_fresh_clone(tmp_path):
    # the steps that make runs before its first simulation, run for real: both layouts, Magic's
    # extraction and the finger merge (about 10 s)
    fresh_copy(tmp_path)
    done = subprocess.run(["make", "layout"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, (done.stdout + done.stderr)[-2000:]
    merged = tmp_path / "build" / "layout" / "ring_merged.spice"
    assert merged.is_file() and ".subckt ring" in merged.read_text().lower()
