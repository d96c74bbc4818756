import os
import re
import subprocess

import pytest

from dogstim import sizing
from dogstim.sizing import StudyError

BENCHES = sizing.REPOSITORY / "benches"
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
PROBLEM = re.compile(r"^\s*Error|failed!|Warning from checkvalid", re.IGNORECASE)


def ngspice(folder, header, body):
    """One ngspice run of header and body in folder, with one thread. Returns the log and the exit code."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(sizing.SPICEINIT)
    (folder / "run.sp").write_text("\n".join(header) + "\n" + body)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        pytest.fail("ngspice is not on PATH")
    text = result.stdout + "\n" + result.stderr
    (folder / "run.log").write_text(text)
    return text, result.returncode


def run_deck(name, netlist, folder, extra=""):
    """The deck at tt behind a header like the one signoff gives it, in its own folder with one thread.

    Returns the log, the figures printed as 'name = number' and the lines that void a run in signoff.
    extra goes in just before .endc.
    """
    try:
        library = sizing.library()
    except StudyError as error:
        pytest.fail(str(error))
    deck = (BENCHES / f"{name}.sp").read_text()
    _, body = deck.split("\n", 1)
    if extra:
        assert body.count(".endc") == 1
        body = body.replace(".endc", extra + "\n.endc")
    header = [
        f"* {name} at tt on a stand-in channel, written by tests/deck_runs.py",
        f".lib {library} tt",
        ".temp 27",
        ".option seed=1",
        ".param vdd=5.0",
        ".param vddl=1.8",
        ".include stand_in.spice",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stand_in.spice").write_text(netlist)
    text, returncode = ngspice(folder, header, body)
    figures = {}
    for line in text.splitlines():
        found = FIGURE_LINE.match(line)
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                pass
    problems = [line.strip() for line in text.splitlines() if PROBLEM.search(line)]
    if returncode != 0:
        problems.append(f"ngspice exited with {returncode}")
    return text, figures, problems


def clean_run(name, netlist, folder, extra=""):
    text, figures, problems = run_deck(name, netlist, folder, extra)
    assert not problems, f"{name} run in {folder} has problems: {problems}"
    return figures


def read_columns(path):
    lines = path.read_text().splitlines()
    header = lines[0].split()
    rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
    return {column: [row[index] for row in rows] for index, column in enumerate(header)}
