import re
import subprocess
import sys
import tomllib

import pytest

from deck_runs import FIGURE_LINE, PROBLEM, ngspice
from dogstim import renamed
from dogstim.kit_parameters import kit_root
from dogstim.renamed import RenameError

REPOSITORY = renamed.REPOSITORY
CONFIG = REPOSITORY / "signoff" / "stim_channel.toml"
LIBRARY = "libs.tech/combined/sky130.lib.spice"
CELLS = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# The power-up bench does not print this row's figure yet (signoff/pending).
UNMEASURED = {"powerup.pin_peak_ua"}


# RENAMING

NETLIST = """\
.subckt pair A B VDD VSS
XN A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XP A B VDD VDD
+ sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ends pair
.subckt top IN OUT VDD VSS
XPAIR IN OUT VDD VSS pair
XLATCH IN OUT VSS VSS VDD VDD Q sky130_fd_sc_hd__inv_1
XCAP IN VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends top
"""


def test_every_kit_device_is_renamed_and_nothing_else():
    text, count = renamed.renamed_devices(NETLIST)
    assert count == 3
    assert re.findall(r"^XRENAMED\d+", text, flags=re.MULTILINE) == ["XRENAMED1", "XRENAMED2", "XRENAMED3"]
    assert "XRENAMED2 A B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5" in text
    assert "XPAIR IN OUT VDD VSS pair" in text
    assert "XLATCH IN OUT VSS VSS VDD VDD Q sky130_fd_sc_hd__inv_1" in text
    assert ".subckt pair A B VDD VSS" in text


@pytest.mark.parametrize("netlist, problem", [
    (".subckt top A B\nXPAIR A B pair\n.ends top\n", "holds no kit device"),
    (".subckt top A B\nM1 A B 0 0 nmos\n.ends top\n", "line 2: M1 is a bare MOSFET"),
    ("+ w=1 l=0.5\n", "line 1: a continuation with no statement above it"),
])
def test_netlist_that_cannot_be_renamed_fails(netlist, problem):
    with pytest.raises(RenameError, match=problem):
        renamed.renamed_devices(netlist)


def test_missing_include_fails(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text('.include "build/spice/nothing.spice"\n')
    with pytest.raises(RenameError, match="includes build/spice/nothing.spice, which is missing"):
        renamed.inlined(path)


# COMPARISON

def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"] + [f"{row},tt,{value},{unit},schematic" for row, value, unit in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("unit, first, inside, outside", [
    ("LSB", 0.0097, 0.0196, 0.0198),
    ("%", 0.0333, 0.0432, 0.0434),
    ("us", 0.0520, 0.0529, 0.0531),
    ("uA", 247.78, 247.80, 247.81),
    ("uA", 0.00088, 0.00097, 0.00099),
])
def test_each_unit_just_inside_and_just_past_its_tolerance(tmp_path, unit, first, inside, outside):
    reference = renamed.read_values(write_values(tmp_path / "values.csv", [("row", first, unit)]))
    for one, other in ((first, inside), (inside, first)):
        assert renamed.differences({("row", "tt"): (one, unit)}, {("row", "tt"): (other, unit)}) == []
    for one, other in ((first, outside), (outside, first)):
        assert renamed.differences({("row", "tt"): (one, unit)}, {("row", "tt"): (other, unit)})
    assert renamed.differences(reference, {("row", "tt"): (outside, unit)})


def test_missing_figure_in_either_run_differs():
    both = {("a", "tt"): (1.0, "uA"), ("b", "tt"): (2.0, "uA")}
    one = {("a", "tt"): (1.0, "uA")}
    assert renamed.differences(both, one) == ["b at tt: missing from the renamed run"]
    assert renamed.differences(one, both) == ["b at tt: missing from the schematic's run"]


def test_bench_without_a_figure_is_named():
    rows = renamed.bench_rows(CONFIG)
    values = {(row, "tt"): (1.0, "uA") for bench, names in rows.items() if bench != "standby" for row in names}
    assert renamed.unmeasured(values, rows) == ["standby"]


@pytest.mark.parametrize("text, problem", [
    ("row,where,value,unit,netlist\nload_sink,tt,0.03a,%,schematic\n", "line 2: cannot parse the value '0.03a'"),
    ("row,where,value,unit,netlist\nload_sink,tt,nan,%,schematic\n", "line 2: the value nan is not finite"),
    ("row,where,value,unit\nload_sink,tt,0.03,%\n", "the columns are"),
    ("row,where,value,unit,netlist\n", "holds no figure"),
])
def test_garbled_values_fail(tmp_path, text, problem):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(RenameError, match=problem):
        renamed.read_values(path)


def test_command_fails_on_a_missing_run(tmp_path):
    write_values(tmp_path / "a.csv", [("load_sink", 0.03, "%")])
    result = subprocess.run([sys.executable, "-m", "dogstim.renamed", "--compare", str(tmp_path / "a.csv"),
                             str(tmp_path / "b.csv")], cwd=REPOSITORY, capture_output=True, text=True)
    assert result.returncode == 1
    assert "b.csv is missing" in result.stderr


# BENCHES ON THE RENAMED COPY
# Each judged bench at tt on the schematic with every kit device renamed, behind the header that signoff
# gives it. A bench that read a device by name would stop on the missing vector. make renamed compares
# the figures with the schematic's.

def judged_figures():
    """{bench: [figure]} of every row that a bench judges. Rows on a cell's area have no bench."""
    data = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((REPOSITORY / data["include"]).read_text())
    benches = {bench["name"] for bench in data["bench"]}
    figures = {}
    for spec in data.get("spec", []) + limits.get("spec", []):
        bench, name = spec["figure"].split(".")
        if bench in benches:
            figures.setdefault(bench, set()).add(name)
    return {bench: sorted(names - {name.split(".")[1] for name in UNMEASURED if name.startswith(bench + ".")})
            for bench, names in figures.items()}


@pytest.fixture(scope="module")
def renamed_copy(built_repository, tmp_path_factory):
    original = renamed.inlined(renamed.SCHEMATIC)
    text, count = renamed.renamed_devices(original)
    kit_devices = [line for line in original.splitlines()
                   if line.upper().startswith("X") and re.search(r"\bsky130_fd_pr__\w+", line)]
    assert count == len(kit_devices) > 0
    path = tmp_path_factory.mktemp("renamed") / "stim_channel.spice"
    path.write_text(text)
    return path


def run_bench(bench, netlist, folder):
    body = (REPOSITORY / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    header = [
        f"* {bench} at tt on the renamed copy, written by tests/test_renamed.py",
        f".lib {kit_root() / LIBRARY} tt",
        ".temp 27",
        ".option seed=1",
        ".param vdd=5.0 vddl=1.8",
        f".include {kit_root() / CELLS}",
        f".include {netlist}",
    ]
    text, returncode = ngspice(folder, header, body)
    figures = {match.group(1) for match in map(FIGURE_LINE.match, text.splitlines()) if match}
    problems = [line.strip() for line in text.splitlines() if PROBLEM.search(line)]
    if returncode != 0:
        problems.append(f"ngspice exited with {returncode}")
    return figures, problems


# One case a bench, so that pytest-xdist spreads the seven runs over the cores
JUDGED = judged_figures()


def test_every_judged_bench_has_a_case():
    assert sorted(JUDGED) == sorted(renamed.bench_rows(CONFIG))


@pytest.mark.parametrize("bench", sorted(JUDGED))
def test_judged_bench_runs_on_the_renamed_copy(bench, renamed_copy, tmp_path):
    figures, problems = run_bench(bench, renamed_copy, tmp_path / bench)
    assert problems == [], f"{bench} on the renamed copy: {problems}"
    assert set(JUDGED[bench]) <= figures, f"{bench} printed no {sorted(set(JUDGED[bench]) - figures)}"
