import ast
import math
import os
import re
import stat
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from dogstim import sizing, sizing_report, unit_sizing
from dogstim.device import unit_device
from dogstim.sizing import Candidate, OutputError, StudyError

TARGET = sizing.sigma_targets()["target"]
GOOD_HEADROOM = {"tt": 0.47, "ss_cold": 0.54, "ff_hot": 0.41}


def result(width, length, fingers, sigma_u, headroom=None, seed=1):
    return {"candidate": Candidate(sizing.unit(width, length, fingers), seed), "sigma_u": sigma_u,
            "headroom": dict(headroom or GOOD_HEADROOM)}


GOOD_VDSAT = {"tt": 0.43, "ss_cold": 0.37, "ff_hot": 0.48}


def mirror_result(length, sigma, seed=1, fingers=8, vdsat=None):
    vdsat = dict(vdsat or GOOD_VDSAT)
    return {"candidate": sizing.mirror(length, fingers, seed), "sigma": sigma,
            "mean": None if sigma is None else 0.0, "vdsat": vdsat,
            "headroom": {corner: sizing.MIRROR_ALLOTMENT - value for corner, value in vdsat.items()}}


def chosen_size(chosen):
    unit = chosen["candidate"].unit
    return unit.width, unit.length, unit.fingers


# TARGET

def test_sigma_target_comes_from_the_dnl_row():
    dnl = 0.4 / (3 * math.sqrt(31))
    inl = 0.45 / (3 * math.sqrt(15 * 16 / 31))
    targets = sizing.sigma_targets()

    assert targets["dnl"] == pytest.approx(dnl, rel=1e-12)
    assert targets["inl"] == pytest.approx(inl, rel=1e-12)
    assert targets["inl_factor"] == pytest.approx(2.7824, abs=1e-4)
    assert targets["target"] == targets["dnl"]
    assert targets["target"] == pytest.approx(0.0239474, abs=1e-7)


def test_mirror_limit_keeps_the_margin_of_a_40_sample_sigma():
    limit, uncertainty = sizing.mirror_sigma_limit()
    assert uncertainty == pytest.approx(1 / math.sqrt(78))
    assert limit == pytest.approx(0.005 / (1 + 1 / math.sqrt(78)))


def test_mirror_vdsat_limit_is_the_allotment_less_the_margin():
    assert (sizing.MIRROR_ALLOTMENT, sizing.MIRROR_MARGIN) == (0.60, 0.10)
    assert sizing.MIRROR_VDSAT_MAX == 0.50


# CHOICE

@pytest.mark.parametrize("reverse", [False, True])
def test_choice_is_the_smaller_area_that_meets_the_target(reverse):
    small = result(1.0, 2.0, 1, sigma_u=0.020)
    large = result(2.0, 2.0, 2, sigma_u=0.015)
    results = [large, small] if reverse else [small, large]
    assert chosen_size(sizing.choose_unit(results, TARGET)) == (1.0, 2.0, 1)


@pytest.mark.parametrize("reverse", [False, True])
def test_choice_skips_a_smaller_area_above_the_target(reverse):
    small = result(1.0, 1.0, 1, sigma_u=0.040)
    large = result(1.0, 2.0, 2, sigma_u=0.019)
    results = [large, small] if reverse else [small, large]
    assert chosen_size(sizing.choose_unit(results, TARGET)) == (1.0, 2.0, 2)


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_areas_go_to_the_smaller_sigma(reverse):
    wide = result(2.0, 2.0, 1, sigma_u=0.017)
    double = result(1.0, 2.0, 2, sigma_u=0.019)
    results = [double, wide] if reverse else [wide, double]
    assert chosen_size(sizing.choose_unit(results, TARGET)) == (2.0, 2.0, 1)


def test_sigma_just_past_the_target_is_refused():
    past = result(1.0, 2.0, 1, sigma_u=TARGET * 1.0001)
    assert "sigma_u above" in sizing.unit_verdict(past, TARGET)
    with pytest.raises(StudyError, match="no unit candidate"):
        sizing.choose_unit([past], TARGET)


def test_sigma_just_inside_the_target_is_accepted():
    inside = result(1.0, 2.0, 1, sigma_u=TARGET * 0.9999)
    assert sizing.unit_verdict(inside, TARGET) is None
    assert sizing.choose_unit([inside], TARGET) is inside


def test_headroom_just_past_the_limit_is_refused():
    past = result(1.0, 2.0, 1, sigma_u=0.02, headroom={"tt": 0.47, "ss_cold": 0.54, "ff_hot": 0.3499})
    assert sizing.unit_verdict(past, TARGET) == "headroom below 0.35 V at ff_hot"
    with pytest.raises(StudyError, match="no unit candidate"):
        sizing.choose_unit([past], TARGET)


def test_headroom_just_inside_the_limit_is_accepted():
    inside = result(1.0, 2.0, 1, sigma_u=0.02, headroom={"tt": 0.47, "ss_cold": 0.54, "ff_hot": 0.3501})
    assert sizing.unit_verdict(inside, TARGET) is None


@pytest.mark.parametrize("headroom", [
    {"tt": 0.34, "ss_cold": 0.30, "ff_hot": 0.20},
    {"ff_hot": 0.20, "ss_cold": 0.30, "tt": 0.34},
    {"ss_cold": 0.30, "ff_hot": 0.20, "tt": 0.34},
])
def test_worst_headroom_corner_is_named_in_any_order(headroom):
    assert sizing.headroom_failure(headroom) == "ff_hot"


@pytest.mark.parametrize("reverse", [False, True])
def test_mirror_choice_is_the_smaller_area_within_the_limit(reverse):
    limit, _ = sizing.mirror_sigma_limit()
    short = mirror_result(3.0, sigma=limit * 1.0001)
    medium = mirror_result(4.0, sigma=limit * 0.9999)
    long = mirror_result(6.0, sigma=limit * 0.5)
    results = [long, medium, short] if reverse else [short, medium, long]
    assert sizing.mirror_verdict(short, limit).startswith("sigma above")
    assert sizing.choose_mirror(results, limit) is medium


@pytest.mark.parametrize("reverse", [False, True])
def test_mirror_choice_of_two_unequal_areas(reverse):
    limit, _ = sizing.mirror_sigma_limit()
    small = mirror_result(3.0, sigma=0.0025, fingers=16)
    large = mirror_result(3.0, sigma=0.0020, fingers=20)
    results = [large, small] if reverse else [small, large]
    assert sizing.choose_mirror(results, limit) is small


def test_mirror_vdsat_just_past_the_rule_is_refused():
    limit, _ = sizing.mirror_sigma_limit()
    past = mirror_result(3.0, sigma=0.002, fingers=16, vdsat={"tt": 0.43, "ss_cold": 0.37, "ff_hot": 0.5001})
    assert sizing.mirror_verdict(past, limit) == "headroom below 0.10 V at ff_hot"
    assert sizing.monte_carlo_groups([past]) == []
    with pytest.raises(StudyError, match="no PMOS mirror size"):
        sizing.choose_mirror([past], limit)


@pytest.mark.parametrize("vdsat", [0.4999, 0.50])
def test_mirror_vdsat_just_inside_the_rule_is_accepted(vdsat):
    limit, _ = sizing.mirror_sigma_limit()
    inside = mirror_result(3.0, sigma=0.002, fingers=16, vdsat={"tt": 0.43, "ss_cold": 0.37, "ff_hot": vdsat})
    assert sizing.mirror_verdict(inside, limit) is None
    assert sizing.choose_mirror([inside], limit) is inside


@pytest.mark.parametrize("vdsat", [
    {"tt": 0.61, "ss_cold": 0.52, "ff_hot": 0.68},
    {"ff_hot": 0.68, "ss_cold": 0.52, "tt": 0.61},
    {"ss_cold": 0.52, "ff_hot": 0.68, "tt": 0.61},
])
def test_worst_mirror_corner_is_the_largest_vdsat_in_any_order(vdsat):
    assert sizing.mirror_headroom_failure(vdsat) == "ff_hot"


def test_mirror_without_a_sigma_cannot_be_judged():
    limit, _ = sizing.mirror_sigma_limit()
    with pytest.raises(StudyError, match="no mirror sigma"):
        sizing.mirror_verdict(mirror_result(3.0, sigma=None, fingers=16), limit)


@pytest.mark.parametrize("reverse", [False, True])
def test_monte_carlo_groups_by_area_and_skips_refused_sizes(reverse):
    failing = mirror_result(3.0, sigma=None, fingers=12, vdsat={"tt": 0.50, "ss_cold": 0.42, "ff_hot": 0.55})
    first = mirror_result(3.0, sigma=None, fingers=16)
    tied = mirror_result(4.0, sigma=None, fingers=12)
    last = mirror_result(3.0, sigma=None, fingers=20)
    results = [last, tied, first, failing] if reverse else [failing, first, tied, last]
    assert sizing.monte_carlo_groups(results) == [[first, tied], [last]]


@pytest.mark.parametrize("length, inside", [(1.495, False), (1.5, True), (2.5, True), (2.505, False)])
def test_pfet_band_edges(length, inside):
    assert unit_sizing.in_pfet_band(length) is inside


def test_pfet_in_the_band_is_refused_before_any_run():
    in_band = Candidate(replace(sizing.MIRRORS[0].unit, length=2.5), 9001)
    with pytest.raises(StudyError, match="row R1"):
        sizing.check_candidates(sizing.CANDIDATES, [in_band])


# STATISTICS

CURRENTS = [8.0e-6, 8.2e-6, 7.9e-6, 7.9e-6]


def test_sigma_u_matches_a_hand_calculation():
    # mean 8.0 uA, deviations 0, 0.2, -0.1, -0.1 uA, sum of squares 0.06 over 3 degrees of freedom
    hand = math.sqrt(0.06 / 3) / 8.0
    assert hand == pytest.approx(0.0176777, abs=1e-7)
    assert sizing.relative_sigma(CURRENTS) == pytest.approx(hand, rel=1e-9)


def test_pair_sigma_matches_a_hand_calculation():
    # pair errors -0.2 / 8.1 and 0, whose sample standard deviation is |-0.2 / 8.1| / sqrt(2)
    hand = (0.2 / 8.1) / math.sqrt(2)
    assert sizing.pair_sigma(CURRENTS) == pytest.approx(hand, rel=1e-9)


def test_odd_unit_count_is_refused():
    with pytest.raises(StudyError, match="do not form pairs"):
        sizing.pair_sigma(CURRENTS[:3])


# PARSER

EXPECTED = ["i(vd_p0a)", "i(vd_p0b)"]
GOOD = "\n".join([
    "Circuit: * unit pairs",
    "No. of Data Rows : 1",
    "i(vd_p0a) = -8.012345678e-06",
    "i(vd_p0b) = -7.987654321e-06",
    sizing.DONE,
    "Note: Simulation executed from .control section",
])


def test_good_output_parses():
    values = sizing.parse_output(GOOD, EXPECTED)
    assert values == {"i(vd_p0a)": -8.012345678e-06, "i(vd_p0b)": -7.987654321e-06}


@pytest.mark.parametrize("text, problem", [
    (GOOD[:GOOD.index("i(vd_p0b)") + 14], "truncated"),
    (GOOD.replace("-7.987654321e-06", "nan"), "i(vd_p0b) is nan"),
    (GOOD.replace("-7.987654321e-06", "-nan"), "i(vd_p0b) is -nan"),
    (GOOD.replace("i(vd_p0b) = -7.987654321e-06\n", ""), "no value for i(vd_p0b)"),
    (GOOD.replace("-7.987654321e-06", "-7.98.7e-06"), "cannot parse the value '-7.98.7e-06' of i(vd_p0b)"),
    (GOOD.replace("-7.987654321e-06", ""), "cannot parse the value '' of i(vd_p0b)"),
    (GOOD + "\nError: no such vector i(vd_p0c)", "ngspice error line: Error: no such vector"),
    (GOOD + "\nWarning: singular matrix", "ngspice error line: Warning: singular matrix"),
    (GOOD.replace("No. of Data Rows : 1", " meas dc sweep_x when i(vd_x)=-8e-06 failed!"), "failed!"),
    (GOOD + "\ni(vd_p0a) = -8.1e-06", "i(vd_p0a) is printed twice"),
])
def test_garbled_output_fails_naming_the_problem(text, problem):
    with pytest.raises(OutputError) as caught:
        sizing.parse_output(text, EXPECTED)
    assert problem in str(caught.value)


SIDE = sizing.mirror(3.0, 2, 9004).unit
SIDE_LINES = [
    f"current_{SIDE.name} = 2.479999857e-04",
    f"vdsat_{SIDE.name}_xm0 = 4.304271001e-01",
    f"vdsat_{SIDE.name}_xm1 = 4.304271001e-01",
]


def side_output(lines):
    return "\n".join(["Circuit: * mirror side operating point"] + lines + [sizing.DONE])


def side_vdsat(text):
    """The Vdsat of SIDE from one side run output, as if every corner printed it."""
    _, expected = sizing.side_deck(sizing.CORNERS[0], [SIDE])
    values = {f"sides_{corner.name}": sizing.parse_output(text, expected) for corner in sizing.CORNERS}
    return sizing.side_points([SIDE], values, "build/sizing")


def test_mirror_vdsat_parses_from_the_side_run_output():
    points = side_vdsat(side_output(SIDE_LINES))
    assert points[SIDE, "ff_hot"] == pytest.approx(0.4304271001)
    assert sorted(corner for _, corner in points) == ["ff_hot", "ss_cold", "tt"]


def test_mirror_vdsat_takes_the_largest_finger_in_either_order():
    for first, second in (("4.2e-01", "4.3e-01"), ("4.3e-01", "4.2e-01")):
        lines = [SIDE_LINES[0], f"vdsat_{SIDE.name}_xm0 = {first}", f"vdsat_{SIDE.name}_xm1 = {second}"]
        assert side_vdsat(side_output(lines))[SIDE, "tt"] == pytest.approx(0.43)


@pytest.mark.parametrize("change, problem", [
    (lambda lines: lines[:2], "no value for vdsat_pfet_w10_l3_f2_d0_c0_l_xm1"),
    (lambda lines: lines[:2] + [lines[2].replace("4.304271001e-01", "4.30.4e-01")], "cannot parse the value"),
    (lambda lines: lines[:2] + [lines[2].replace("4.304271001e-01", "nan")], "_xm1 is nan"),
    (lambda lines: lines + ["Error: no such device m.x_pfet_w10_l3_f2_d0_c0_l.xm1"], "ngspice error line"),
])
def test_garbled_mirror_vdsat_output_fails(change, problem):
    with pytest.raises(OutputError) as caught:
        side_vdsat(side_output(change(SIDE_LINES)))
    assert problem in str(caught.value)


def test_truncated_mirror_vdsat_output_fails():
    with pytest.raises(OutputError, match="truncated"):
        side_vdsat("\n".join(SIDE_LINES))


def replaced(line):
    name = line.split(" = ")[0]
    return [line if item.startswith(name + " ") else item for item in SIDE_LINES]


@pytest.mark.parametrize("line, problem", [
    (f"vdsat_{SIDE.name}_xm1 = -4.304271001e-01", "is not positive"),
    (f"vdsat_{SIDE.name}_xm1 = 0.000000000e+00", "is not positive"),
    (f"current_{SIDE.name} = 2.477400000e-04", "instead of 248 uA"),
    (f"current_{SIDE.name} = 2.482600000e-04", "instead of 248 uA"),
])
def test_mirror_vdsat_of_a_wrong_operating_point_fails(line, problem):
    with pytest.raises(StudyError, match=problem):
        side_vdsat(side_output(replaced(line)))


@pytest.mark.parametrize("current", ["2.477600000e-04", "2.482400000e-04"])
def test_mirror_current_just_inside_the_tolerance_is_accepted(current):
    points = side_vdsat(side_output(replaced(f"current_{SIDE.name} = {current}")))
    assert points[SIDE, "tt"] == pytest.approx(0.4304271001)


FAKE_NGSPICE = """#!/bin/sh
if [ "$1" = "--version" ]; then
    echo "** ngspice-45 : Circuit level simulation program"
    exit 0
fi
echo "i(vd_p0a) = -8.0e-06"
echo "i(vd_p0b) = nan"
echo "SIZING DONE"
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints a NaN for every run."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE_NGSPICE)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return program


def test_garbled_run_names_the_candidate_and_the_run_folder(fake_ngspice, tmp_path):
    candidate = Candidate(sizing.unit(1.0, 2.0, 1), 9002)
    run = sizing.pairs_run(candidate, 1.4)
    with pytest.raises(OutputError) as caught:
        sizing.execute(run, tmp_path / "sizing")
    message = str(caught.value)
    assert candidate.unit.name in message
    assert str(tmp_path / "sizing" / run.name) in message
    assert "is nan" in message


def test_failed_study_leaves_the_old_outputs(fake_ngspice, tmp_path):
    repository = tmp_path / "repository"
    old = {}
    for path in (sizing_report.DOC, sizing_report.PARAMETERS):
        (repository / path).parent.mkdir(parents=True, exist_ok=True)
        (repository / path).write_text(f"old {path.name}\n")
        old[path] = f"old {path.name}\n"

    with pytest.raises(OutputError):
        sizing_report.run_study(tmp_path / "sizing", 1, repository)
    for path, text in old.items():
        assert (repository / path).read_text() == text
    assert sorted(item.name for item in (repository / "doc").iterdir()) == ["unit_sizing.rst"]


def synthetic_summary(reverse):
    results = [result(1.0, 1.0, 1, sigma_u=0.041, seed=11), result(1.0, 2.0, 1, sigma_u=0.018, seed=12),
               result(2.0, 2.0, 1, sigma_u=0.017, seed=13)]
    for item in results:
        item.update(pair_sigma=item["sigma_u"] * 1.41, gate=1.4, mean=8e-6)
    limit, uncertainty = sizing.mirror_sigma_limit()
    mirrors = [mirror_result(3.0, sigma=0.0029, seed=21), mirror_result(6.0, sigma=0.0014, seed=22)]
    if reverse:
        results.reverse()
        mirrors.reverse()
    return {
        "version": "ngspice-45",
        "targets": sizing.sigma_targets(),
        "mirror_limit": limit,
        "sample_uncertainty": uncertainty,
        "results": results,
        "chosen": sizing.choose_unit(results, TARGET),
        "mirrors": mirrors,
        "chosen_mirror": sizing.choose_mirror(mirrors, limit),
        "multiplier": {"separate": {"sigma_u": 0.019, "mean": 8e-6, "seed": 31},
                       "multiplied": {"sigma_u": 0.027, "mean": 8e-6, "seed": 32}},
        "seeds": {"unit pairs": [11, 12, 13], "mirror pairs": [21, 22], "the m=2 comparison": [31, 32]},
    }


def test_outputs_do_not_depend_on_candidate_order(tmp_path):
    texts = []
    for reverse in (False, True):
        repository = tmp_path / str(reverse)
        (repository / "doc").mkdir(parents=True)
        (repository / "dogstim").mkdir()
        sizing_report.write_outputs(synthetic_summary(reverse), repository)
        texts.append([(repository / path).read_bytes()
                      for path in (sizing_report.DOC, sizing_report.PARAMETERS)])
        assert sorted(item.name for item in (repository / "doc").iterdir()) == ["unit_sizing.rst"]
    assert texts[0] == texts[1]

    unit = unit_sizing.unit_source(tmp_path / "False" / sizing_report.PARAMETERS)
    mirror = unit_sizing.mirror_device(tmp_path / "False" / sizing_report.PARAMETERS)
    assert (unit.width, unit.length, unit.fingers) == (1.0, 2.0, 1)
    assert (mirror.width, mirror.length, mirror.fingers) == (10.0, 3.0, 8)
    assert texts[0][0].startswith(b".. Generated by python -m dogstim.sizing_report "
                                  b"(dogstim/sizing.py and dogstim/sizing_report.py).")
    assert b'command = "python -m dogstim.sizing_report"' in texts[0][1]


# CHECK

DOC_LINE = str(sizing_report.DOC)
PARAMETER_LINE = str(sizing_report.PARAMETERS)
SAME = ": same as the study's output"


def written_repository(path, summary):
    (path / "doc").mkdir(parents=True)
    (path / "dogstim").mkdir()
    sizing_report.write_outputs(summary, path)
    return path


def files(folder):
    return {item.relative_to(folder): item.read_bytes() for item in folder.rglob("*") if item.is_file()}


def outputs(repository):
    return {path: (repository / path).read_bytes() for path in (sizing_report.DOC, sizing_report.PARAMETERS)}


def check(monkeypatch, capsys, repository, summary):
    """Run the command in check mode on a summary built here, so that no ngspice run is needed."""
    monkeypatch.setattr(sizing_report, "study", lambda out, jobs: summary)
    status = sizing_report.main(["--check", "--jobs", "1", "--out", str(repository / "runs")], repository)
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


def changed_figure(path, figure, replacement):
    """Change figure on the first line that holds it, and return that line's number."""
    lines = path.read_text().splitlines(keepends=True)
    index = next(index for index, line in enumerate(lines) if figure in line)
    lines[index] = lines[index].replace(figure, replacement, 1)
    path.write_text("".join(lines))
    return index + 1


def test_check_passes_on_the_study_output_and_writes_nothing(monkeypatch, capsys, tmp_path):
    summary = synthetic_summary(False)
    repository = written_repository(tmp_path, summary)
    before = files(repository)
    status, lines, _ = check(monkeypatch, capsys, repository, summary)
    assert lines == [DOC_LINE + SAME, PARAMETER_LINE + SAME]
    assert status == 0
    assert files(repository) == before


@pytest.mark.parametrize("changed, figure, replacement", [
    (sizing_report.DOC, "with sigma_u of 1.80%", "with sigma_u of 1.81%"),
    (sizing_report.PARAMETERS, "sigma_u_pct = 1.800", "sigma_u_pct = 1.801"),
])
def test_check_fails_on_one_changed_figure_naming_file_and_line(monkeypatch, capsys, tmp_path, changed,
                                                                figure, replacement):
    summary = synthetic_summary(False)
    repository = written_repository(tmp_path, summary)
    line = changed_figure(repository / changed, figure, replacement)
    before = files(repository)
    status, lines, _ = check(monkeypatch, capsys, repository, summary)
    assert status == 1
    assert f"{changed}: differs from the study's output, first difference at line {line}" in lines
    assert len(lines) == 2
    assert sum(item.endswith(SAME) for item in lines) == 1
    assert files(repository) == before


@pytest.mark.parametrize("missing", [sizing_report.DOC, sizing_report.PARAMETERS])
def test_check_fails_on_a_missing_file(monkeypatch, capsys, tmp_path, missing):
    summary = synthetic_summary(False)
    repository = written_repository(tmp_path, summary)
    (repository / missing).unlink()
    before = files(repository)
    status, lines, _ = check(monkeypatch, capsys, repository, summary)
    assert status == 1
    assert f"{missing}: missing" in lines
    assert sum(item.endswith(SAME) for item in lines) == 1
    assert files(repository) == before


def test_check_fails_on_an_unreadable_file(monkeypatch, capsys, tmp_path):
    summary = synthetic_summary(False)
    repository = written_repository(tmp_path, summary)
    (repository / sizing_report.PARAMETERS).unlink()
    (repository / sizing_report.PARAMETERS).mkdir()
    status, lines, _ = check(monkeypatch, capsys, repository, summary)
    assert status == 1
    assert f"{PARAMETER_LINE}: cannot be read (Is a directory)" in lines


def test_check_fails_when_the_study_gives_a_garbled_parameter_text(monkeypatch, capsys, tmp_path):
    summary = synthetic_summary(False)
    repository = written_repository(tmp_path, summary)
    monkeypatch.setattr(sizing_report, "parameter_text", lambda summary: "[unit\n")
    status, lines, errors = check(monkeypatch, capsys, repository, summary)
    assert status == 1
    assert lines == []
    assert errors.startswith("sizing: ") and "garbled TOML" in errors


@pytest.mark.parametrize("committed, expected, line", [
    (b"a\nb\nc\n", b"a\nb\nc\n", None),
    (b"a\nB\nc\n", b"a\nb\nc\n", 2),
    (b"a\nB\nC\n", b"a\nb\nc\n", 2),
    (b"a\nb\nC\n", b"a\nB\nc\n", 2),
    (b"a\nb\n", b"a\nb\nc\n", 3),
    (b"a\nb\nc\n", b"a\nb\n", 3),
    (b"a\n", b"a\nb\nc\n", 2),
    (b"a\nb\nc\n", b"a\n", 2),
    (b"a\nb\nc", b"a\nb\nc\n", 3),
    (b"a\r\nb\nc\n", b"a\nb\nc\n", 1),
    (b"", b"a\n", 1),
])
def test_first_difference(committed, expected, line):
    assert sizing_report.first_difference(committed, expected) == line


def test_check_command_fails_on_a_failed_run(fake_ngspice, tmp_path, repository):
    before = outputs(repository)
    result = subprocess.run([sys.executable, "-m", "dogstim.sizing_report", "--check", "--jobs", "1", "--out",
                             str(tmp_path / "sizing")], cwd=repository, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(repository)))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("sizing: ")
    assert "Traceback" not in result.stderr
    assert outputs(repository) == before
    assert not list(repository.glob("*/.*.part"))


def imported_modules(path, package):
    """Every module that a source file imports, or imports a name from, anywhere in the file."""
    modules = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            modules.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            module = ".".join(filter(None, [package if node.level else None, node.module]))
            modules.add(module)
            modules.update(f"{module}.{alias.name}" for alias in node.names)
    return modules


def test_study_does_not_import_its_report():
    modules = imported_modules(Path(sizing.__file__), "dogstim")
    assert "dogstim.unit_sizing" in modules
    assert not any(module.startswith("dogstim.sizing_report") for module in modules)


# MIRROR MONTE CARLO ROUNDS
# A stand-in for execute_all gives every run plausible values, so that the study's order of runs
# can be checked without ngspice.

FF_HOT_VDSAT = {(3.0, 8): 0.676, (3.0, 12): 0.551, (3.0, 16): 0.478, (3.0, 20): 0.428,
                (4.0, 8): 0.801, (4.0, 12): 0.651, (4.0, 16): 0.564,
                (6.0, 8): 1.013, (6.0, 12): 0.818, (6.0, 16): 0.704}


def fake_runs(monkeypatch, vdsat, sigmas):
    executed = []
    sides = {item.unit.name: item.unit for item in sizing.MIRRORS}

    def execute_all(runs, out, jobs):
        values = {}
        for run in runs:
            executed.append(run.name)
            found = {}
            for index, name in enumerate(run.expected):
                sign = 1 if index % 2 else -1
                if name.startswith("gate_"):
                    found[name] = 1.4
                elif name.startswith("current_"):
                    found[name] = sizing.MIRROR_CURRENT if "pfet" in name else sizing.UNIT_CURRENT
                elif name.startswith("vdsat_pfet"):
                    side = sides[name[len("vdsat_"):name.rindex("_xm")]]
                    found[name] = vdsat[side.length, side.fingers]
                elif name.startswith("vdsat_"):
                    found[name] = 0.4
                elif run.name.startswith("mirror_"):
                    side = sides[run.name[len("mirror_"):]]
                    found[name] = sizing.MIRROR_CURRENT * (1 + sign * sigmas[side.length, side.fingers])
                else:
                    found[name] = -sizing.UNIT_CURRENT * (1 + sign * 0.01)
            values[run.name] = found
        return values

    monkeypatch.setattr(sizing, "execute_all", execute_all)
    monkeypatch.setattr(sizing, "ngspice_version", lambda: "ngspice-45")
    return executed


def mirror_runs(executed):
    return [name for name in executed if name.startswith("mirror_")]


def test_monte_carlo_runs_only_for_the_smallest_passing_area(monkeypatch, tmp_path):
    executed = fake_runs(monkeypatch, FF_HOT_VDSAT, {size: 0.002 for size in FF_HOT_VDSAT})
    summary = sizing.study(tmp_path, 2)
    assert mirror_runs(executed) == ["mirror_pfet_w10_l3_f16_d0_c0_l"]
    side = summary["chosen_mirror"]["candidate"].unit
    assert (side.length, side.fingers) == (3.0, 16)
    assert summary["seeds"]["mirror pairs"] == [2107]

    # Skipped runs read "not run" in the note, and the parameter file keeps the rule
    repository = tmp_path / "repository"
    (repository / "doc").mkdir(parents=True)
    (repository / "dogstim").mkdir()
    sizing_report.write_outputs(summary, repository)
    note = (repository / sizing_report.DOC).read_text()
    assert note.count("not run") == 3 * (len(sizing.MIRRORS) - 1) + 1
    assert "meets the headroom rule, larger area than the choice" in note
    assert "fail, headroom below 0.10 V at ff_hot" in note
    assert "5 on headroom, and 1 larger size also meets the headroom rule, so the grid brackets" in note
    assert "The grid has no side of 20 fingers at L = 4 and 6 um, because" in note
    mirror = unit_sizing.load(repository / sizing_report.PARAMETERS)["mirror"]
    assert mirror["headroom_ff_hot_v"] == pytest.approx(0.122)
    assert (mirror["headroom_allotment_v"], mirror["headroom_min_v"]) == (0.60, 0.10)


def test_monte_carlo_moves_to_the_next_area_after_a_sigma_failure(monkeypatch, tmp_path):
    sigmas = {size: 0.002 for size in FF_HOT_VDSAT}
    sigmas[3.0, 16] = 0.006
    executed = fake_runs(monkeypatch, FF_HOT_VDSAT, sigmas)
    summary = sizing.study(tmp_path, 2)
    assert mirror_runs(executed) == ["mirror_pfet_w10_l3_f16_d0_c0_l", "mirror_pfet_w10_l3_f20_d0_c0_l"]
    side = summary["chosen_mirror"]["candidate"].unit
    assert (side.length, side.fingers) == (3.0, 20)


def test_no_mirror_within_the_headroom_rule_stops_before_the_pairs(monkeypatch, tmp_path):
    vdsat = {size: value + 0.2 for size, value in FF_HOT_VDSAT.items()}
    executed = fake_runs(monkeypatch, vdsat, {size: 0.002 for size in FF_HOT_VDSAT})
    with pytest.raises(StudyError, match="no PMOS mirror size keeps Vdsat"):
        sizing.study(tmp_path, 2)
    assert executed == ["corner_tt", "corner_ss_cold", "corner_ff_hot", "sides_tt", "sides_ss_cold",
                        "sides_ff_hot"]


# NGSPICE

def test_real_pairs_run_gives_pair_sigma_near_root_two_sigma_u(tmp_path):
    candidate = Candidate(sizing.unit(1.0, 2.0, 1), 9003)
    tt = sizing.CORNERS[0]
    deck, expected = sizing.corner_deck(tt, [candidate.unit])
    values = sizing.execute(sizing.Run("corner_tt", "operating point", deck, tuple(expected)), tmp_path)
    gate = values[f"gate_{candidate.unit.name}"]
    assert values[f"current_{candidate.unit.name}"] == pytest.approx(8e-6, rel=1e-3)

    run = sizing.pairs_run(candidate, gate)
    currents = sizing.unit_currents(sizing.execute(run, tmp_path), run, tmp_path)
    assert len(currents) == 2 * sizing.PAIRS
    ratio = sizing.pair_sigma(currents) / sizing.relative_sigma(currents)
    assert ratio == pytest.approx(math.sqrt(2), rel=0.15)


def test_real_mirror_operating_point_gives_a_positive_vdsat(tmp_path):
    # Each of the 8 fingers carries 31 uA, where one finger alone gives a Vdsat of 0.61 V at tt
    side = sizing.mirror(3.0, 8, 9005).unit
    tt = sizing.CORNERS[0]
    deck, expected = sizing.side_deck(tt, [side])
    values = sizing.execute(sizing.Run("sides_tt", "operating point", deck, tuple(expected)), tmp_path)
    points = sizing.side_points([side], {f"sides_{corner.name}": values for corner in sizing.CORNERS},
                                tmp_path)
    assert points[side, "tt"] == pytest.approx(0.61, abs=0.01)


# PARAMETER FILE

def test_committed_parameters_load():
    unit = unit_sizing.unit_source()
    mirror = unit_sizing.mirror_device()
    assert (unit.kind, unit.dummies) == ("n", 0)
    assert mirror.kind == "p"
    assert not unit_sizing.in_pfet_band(mirror.length)
    assert unit_device(unit).instances
    assert unit_device(mirror).instances


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(unit_sizing.SizingFileError, match="missing, run make sizing"):
        unit_sizing.unit_source(tmp_path / "unit_sizing.toml")


def committed_text():
    return unit_sizing.PARAMETERS.read_text()


@pytest.mark.parametrize("change, problem", [
    (lambda text: text[:len(text) // 2] + "[unit\n", "garbled TOML"),
    (lambda text: text.replace("[mirror]", "[mirror_device]"), "no [mirror] table"),
    (lambda text: text.replace("\nfingers = ", "\nfinger_count = ", 1), "[unit] has no fingers"),
    (lambda text: text.replace('kind = "n"', 'kind = "p"'), "[unit] kind is 'p'"),
    (lambda text: re.sub(r"^seed = (\d+)$", r'seed = "\1"', text, count=1, flags=re.MULTILINE),
     "[unit] seed"),
    (lambda text: text + "\n[extra]\nvalue = 1\n", "unknown tables extra"),
    (lambda text: text.replace("headroom_allotment_v", "allotment_v"),
     "[mirror] has no headroom_allotment_v"),
    (lambda text: re.sub(r"^(headroom_ff_hot_v = )(\S+)$", r'\1"\2"', text, flags=re.MULTILINE),
     "[unit] headroom_ff_hot_v"),
])
def test_garbled_parameters_fail(tmp_path, change, problem):
    path = tmp_path / "unit_sizing.toml"
    path.write_text(change(committed_text()))
    with pytest.raises(unit_sizing.SizingFileError) as caught:
        unit_sizing.load(path)
    assert problem in str(caught.value)


def mirror_headroom_text(value):
    text = committed_text()
    start = text.index("[mirror]")
    return text[:start] + re.sub(r"^headroom_ss_cold_v = .*$", f"headroom_ss_cold_v = {value}", text[start:],
                                 flags=re.MULTILINE)


def test_mirror_headroom_just_past_the_rule_fails(tmp_path):
    path = tmp_path / "unit_sizing.toml"
    path.write_text(mirror_headroom_text("0.099"))
    with pytest.raises(unit_sizing.SizingFileError, match="headroom_ss_cold_v = 0.099 is under"):
        unit_sizing.mirror_device(path)


def test_mirror_headroom_at_the_rule_loads(tmp_path):
    path = tmp_path / "unit_sizing.toml"
    path.write_text(mirror_headroom_text("0.1"))
    assert unit_sizing.load(path)["mirror"]["headroom_ss_cold_v"] == 0.1


def test_mirror_length_in_the_pfet_band_fails(tmp_path):
    text = committed_text()
    start = text.index("[mirror]")
    mirror = text[start:]
    length_line = next(line for line in mirror.splitlines() if line.startswith("length = "))
    path = tmp_path / "unit_sizing.toml"
    path.write_text(text[:start] + mirror.replace(length_line, "length = 2.0"))
    with pytest.raises(unit_sizing.SizingFileError, match="row R1"):
        unit_sizing.mirror_device(path)
