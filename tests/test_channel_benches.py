import os
import re
import subprocess
import sys

import pytest

from dogstim import sizing
from dogstim.kit_parameters import kit_root
from dogstim.sizing import named_values

REPOSITORY = sizing.REPOSITORY
LIBRARY = "libs.tech/combined/sky130.lib.spice"
CELLS = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TT = {"vdd": 5.0, "vddl": 1.8, "temp": 27}

DECK_FIGURES = ["full_scale_sink_ua", "full_scale_source_ua", "dnl_sink_lsb", "dnl_source_lsb",
                "inl_sink_lsb", "inl_source_lsb"]
SCRIPT_FIGURES = ["meas_" + name for name in DECK_FIGURES]


class RunError(AssertionError):
    pass


@pytest.fixture(scope="module")
def built(repository):
    result = subprocess.run(["make", f"PYTHON={sys.executable}", "all"], cwd=repository, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"make all exited with {result.returncode}:\n{result.stderr[-2000:]}")
    return repository


def schematic_copy(folder):
    """The channel's schematic with its includes made absolute, so that a run can start anywhere."""
    text = (REPOSITORY / "spice" / "stim_channel.spice").read_text()
    text = re.sub(r'^\.include "(build/[^"]+)"', lambda match: f'.include "{REPOSITORY / match.group(1)}"', text,
                  flags=re.MULTILINE)
    path = folder / "stim_channel.spice"
    path.write_text(text)
    return path


def run_deck(bench, folder, corner=TT, edit=None):
    """One bench at tt on the schematic, behind the header that signoff would give it."""
    folder.mkdir(parents=True, exist_ok=True)
    body = (REPOSITORY / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    if edit is not None:
        body = edit(body)
    header = [
        f"* {bench} at tt on the schematic, written by tests/test_channel_benches.py",
        f".lib {kit_root() / LIBRARY} tt",
        f".temp {corner['temp']}",
        ".option seed=1",
        f".param vdd={corner['vdd']} vddl={corner['vddl']}",
        f".include {kit_root() / CELLS}",
        f".include {schematic_copy(folder)}",
    ]
    (folder / ".spiceinit").write_text(sizing.SPICEINIT)
    (folder / "run.sp").write_text("\n".join(header) + "\n" + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = result.stdout + "\n" + result.stderr
    (folder / "run.log").write_text(text)
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode} (run folder {folder})")
    return text


def run_script(folder, *files):
    result = subprocess.run([sys.executable, "benches/measure.py", *files], cwd=REPOSITORY, capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    return result.returncode, result.stdout


# SCRIPT AGAINST DECK

def test_script_agrees_with_the_code_sweep_deck(built, tmp_path):
    deck = named_values(run_deck("code_sweep", tmp_path).splitlines(), DECK_FIGURES, RunError)
    code, output = run_script(tmp_path, "code_sweep.txt")
    assert code == 0, output
    script = named_values(output.splitlines(), SCRIPT_FIGURES, RunError)
    for name in ("full_scale_sink_ua", "full_scale_source_ua"):
        assert script["meas_" + name] == pytest.approx(deck[name], rel=5e-4)
    for name in ("dnl_sink_lsb", "dnl_source_lsb", "inl_sink_lsb", "inl_source_lsb"):
        assert script["meas_" + name] == pytest.approx(deck[name], abs=0.01)
