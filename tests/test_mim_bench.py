import re
import shutil
import tomllib

import pytest

from deck_runs import ngspice
from dogstim import mim_model, sizing
from dogstim import technology as tech
from dogstim.mim_model import BenchError, ModelError

BENCH = sizing.REPOSITORY / "benches" / "mim_array.sp"
LIBRARY = "libs.tech/combined/sky130.lib.spice"
DUMMIES = 36


# HAND CALCULATION

def test_kit_parameters_are_read_as_written():
    parameters = mim_model.kit_parameters()
    assert parameters["sw_cap_mim_ca"] == pytest.approx(2e-15, rel=1e-12)
    assert parameters["sw_cap_mim_dw"] == pytest.approx(1.5e-7, rel=1e-12)


def test_hand_unit_of_the_kit():
    # plate 4.15 um a side: 2.0 fF/um2 x 17.2225 um2
    assert 2.0 * 4.15 * 4.15 == pytest.approx(34.445, abs=1e-9)
    assert mim_model.hand_unit_ff() == pytest.approx(34.445, rel=1e-9)


def test_unit_of_unequal_sides():
    # plate 5.1 um by 2.1 um: 1.0 fF/um2 x 10.71 um2
    capacitance = mim_model.unit_capacitance(1.0e-15, 0.1e-6, width=5.0, length=2.0)
    assert capacitance == pytest.approx(10.71e-15, rel=1e-12)


@pytest.mark.parametrize("text, value", [
    ("2e-15", 2e-15),
    ("1.5e-07", 1.5e-7),
    ("-0.025u", -0.025e-6),
    ("1meg", 1e6),
    ("1MEG", 1e6),
    ("+.5f", 0.5e-15),
    ("0.0", 0.0),
])
def test_spice_numbers(text, value):
    assert mim_model.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "2.0.0e-15", "2.00e-15x", "-0.025uu", "{2e-15*1}", "nan", "1e"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(ValueError):
        mim_model.spice_number(text)


NOMINAL_TEXT = """* ./parameters_cap_nom.spice created from ./parameters.spice
*
.param sw_li_cap = {1.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*EXP(AGAUSS(0,0.1,1))
.param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027000000000000003,1)
.param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)
"""


def test_parameters_from_the_nominal_form(tmp_path):
    path = tmp_path / "nominal.spice"
    path.write_text(NOMINAL_TEXT)
    assert mim_model.read_parameters(path, mim_model.PARAMETERS) == {"sw_cap_mim_ca": 2e-15,
                                                                     "sw_cap_mim_dw": 1.5e-7}


def test_parameter_without_its_monte_carlo_term_reads_the_same(tmp_path):
    path = tmp_path / "nominal.spice"
    path.write_text(NOMINAL_TEXT.replace(" + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027000000000000003,1)", ""))
    assert mim_model.read_parameters(path, ["sw_cap_mim_ca"]) == {"sw_cap_mim_ca": 2e-15}


@pytest.mark.parametrize("old, new, problem", [
    (".param sw_cap_mim_ca", "* .param sw_cap_mim_ca", "no value for sw_cap_mim_ca"),
    (".param sw_cap_mim_ca", ".param sw_cap_mim_ca_old", "no value for sw_cap_mim_ca"),
    ("{2e-15+corner_factor*0.0}", "{2.0.0e-15+corner_factor*0.0}",
     "cannot parse the value '{2.0.0e-15+corner_factor*0.0}"),
    ("{2e-15+corner_factor*0.0}", "2e-15", "cannot parse the value '2e-15 + process_mc_factor"),
    ("{2e-15+corner_factor*0.0}", "{2e-15*corner_factor}", "cannot parse the value '{2e-15*corner_factor}"),
    ("{1.5e-07+corner_factor*0.0}", "{1.5e-07+corner_factor*9.5e-08}",
     "moves with corner_factor"),
    ("MC_PR_SWITCH*GAUSS", "MC_PR_SWITCH_OFF*GAUSS", "cannot parse the value"),
    (".param sw_li_cap = {1.0", ".param sw_cap_mim_ca = {2.1e-15", "sw_cap_mim_ca is set 2 times"),
])
def test_garbled_parameter_file_fails(tmp_path, old, new, problem):
    assert NOMINAL_TEXT.count(old) == 1
    path = tmp_path / "nominal.spice"
    path.write_text(NOMINAL_TEXT.replace(old, new))
    with pytest.raises(ModelError) as caught:
        mim_model.read_parameters(path, mim_model.PARAMETERS)
    assert problem in str(caught.value)


@pytest.fixture
def kit_copy(tmp_path):
    """The kit file of the hand calculation, copied into a scratch PDK_ROOT."""
    root = tmp_path / "pdk"
    target = root / "sky130A" / mim_model.PARAMETER_FILE
    target.parent.mkdir(parents=True)
    shutil.copy(mim_model.kit_root() / mim_model.PARAMETER_FILE, target)
    return root


def test_kit_copy_gives_the_same_unit(kit_copy):
    assert mim_model.hand_unit_ff(kit_copy) == pytest.approx(34.445, rel=1e-9)


@pytest.mark.parametrize("old, new, problem", [
    (".param sw_cap_mim_ca =", ".param sw_cap_mim_ca_x =", "no value for sw_cap_mim_ca"),
    ("{1.5e-07+corner_factor*0.0}", "{1.5e-0.7+corner_factor*0.0}", "cannot parse the value"),
])
def test_garbled_kit_copy_fails(kit_copy, old, new, problem):
    path = kit_copy / "sky130A" / mim_model.PARAMETER_FILE
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(ModelError, match=problem):
        mim_model.hand_unit_ff(kit_copy)


def test_kit_without_the_file_fails(kit_copy):
    (kit_copy / "sky130A" / mim_model.PARAMETER_FILE).unlink()
    with pytest.raises(ModelError, match="parameters_cap_nom.spice is missing"):
        mim_model.hand_unit_ff(kit_copy)


def test_pdk_root_without_the_kit_fails(tmp_path):
    (tmp_path / "nokit").mkdir()
    with pytest.raises(ModelError, match="sky130A is missing"):
        mim_model.hand_unit_ff(tmp_path)


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ModelError, match="PDK_ROOT is not set"):
        mim_model.hand_unit_ff()


# UNIT ROW
# The project's row unit_cap in signoff/mim_array.toml holds the extracted unit within 3% of this
# hand calculation, rounded inwards to 0.01 fF.

def test_unit_row_bounds_are_three_percent_of_the_hand_unit(repository):
    with open(repository / "signoff" / "mim_array.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    row = rows["unit_cap"]
    hand = mim_model.hand_unit_ff()
    low = hand * (1 - mim_model.HAND_TOLERANCE)
    high = hand * (1 + mim_model.HAND_TOLERANCE)
    assert low <= row["min"] < low + 0.01
    assert high - 0.01 < row["max"] <= high
    assert row["figure"] == "mim_array.unit_ff"


# PARSER

GOOD_LINES = [
    "c_b0_ff = 3.444500e+01",
    "c_b1_ff = 3.444500e+01",
    "c_b2_ff = 6.889000e+01",
    "c_b3_ff = 1.377800e+02",
    "c_b4_ff = 2.755600e+02",
    "c_b5_ff = 5.511200e+02",
    "c_b6_ff = 1.102240e+03",
    "unit_ff = 3.444500e+01",
    "weight_err_lsb = 8.881784e-15",
]
GOOD = "\n".join([
    "Note: Compatibility modes selected: hs a",
    "Circuit: * mim_array bench at tt",
    " Reference value :  1.00000e+06",
    "No. of Data Rows : 1",
] + GOOD_LINES + ["Note: Simulation executed from .control section"])


def test_good_output_parses():
    figures = mim_model.parse_bench(GOOD)
    assert list(figures) == list(mim_model.FIGURES)
    assert figures["c_b6_ff"] == 1102.24
    assert figures["weight_err_lsb"] == 8.881784e-15


@pytest.mark.parametrize("text, problem", [
    (GOOD.replace("c_b3_ff = 1.377800e+02\n", ""), "no value for c_b3_ff"),
    (GOOD[:GOOD.index("unit_ff")], "no value for unit_ff and 1 more"),
    (GOOD.replace("1.377800e+02", "1.3778.00e+02"), "cannot parse the value '1.3778.00e+02' of c_b3_ff"),
    (GOOD.replace("1.377800e+02", ""), "cannot parse the value '' of c_b3_ff"),
    (GOOD.replace("8.881784e-15", "nan"), "weight_err_lsb is nan"),
    (GOOD.replace("3.444500e+01", "inf", 1), "c_b0_ff is inf"),
    (GOOD + "\nc_b3_ff = 1.377800e+02", "c_b3_ff is printed twice"),
    (GOOD + "\nError: RHS \"imag(i(vtop)) / (2 * pi * real(frequency))\" invalid", "problem line: Error: RHS"),
    (GOOD + "\nWarning from checkvalid: vector i(vtop) is not available or has zero length.",
     "problem line: Warning from checkvalid"),
    (GOOD + "\nComplex data cannot be used to fill an array of real data.", "problem line: Complex data"),
    (GOOD + "\nac simulation(s) aborted", "problem line: ac simulation(s) aborted"),
])
def test_garbled_output_fails_naming_the_problem(text, problem):
    with pytest.raises(BenchError) as caught:
        mim_model.parse_bench(text)
    assert problem in str(caught.value)


# WEIGHT ARITHMETIC

def test_weight_error_by_hand():
    # bit 6 1% heavy: 32.32 / 64.32 x 64 - 32 = 0.159204 LSB, ahead of bit 5 at 16 / 64.32 x 64 - 16
    capacitances = [1.0, 1.0, 2.0, 4.0, 8.0, 16.0, 32.32]
    error, bit = mim_model.weight_error(capacitances)
    assert (error, bit) == (pytest.approx(32.32 / 64.32 * 64 - 32, rel=1e-12), 6)
    assert error == pytest.approx(0.159204, abs=1e-6)
    assert mim_model.weight_errors(capacitances)[5] == pytest.approx(16 / 64.32 * 64 - 16, rel=1e-12)


@pytest.mark.parametrize("bit_1, bit_4, worst", [(1.03, 7.90, 4), (1.10, 7.97, 1)])
def test_weight_error_takes_the_larger_of_two_unequal_bits(bit_1, bit_4, worst):
    capacitances = [1.0, bit_1, 2.0, 4.0, bit_4, 16.0, 32.0]
    total = sum(capacitances)
    hand = {1: abs(bit_1 / total * 64 - 1), 4: abs(bit_4 / total * 64 - 8)}
    assert mim_model.weight_error(capacitances) == (pytest.approx(hand[worst], rel=1e-12), worst)


@pytest.mark.parametrize("capacitances, problem", [
    ([1.0, 1.0, 2.0, 0.0, 8.0, 16.0, 32.0], "bit 3 reads 0"),
    ([-1.0, -1.0, -2.0, -4.0, -8.0, -16.0, -32.0], "bit 0 reads -1"),
    ([1.0, 1.0, 2.0, 4.0, 8.0, 16.0], "6 bit capacitances for 7 bits"),
])
def test_weight_error_refuses_a_wrong_sign_or_count(capacitances, problem):
    with pytest.raises(BenchError, match=problem):
        mim_model.weight_error(capacitances)


def figures(unit=34.445, weight_error=0.0, bits=None):
    values = dict(zip(mim_model.BITS, bits or [weight * unit for weight in mim_model.WEIGHTS]))
    values.update(unit_ff=unit, weight_err_lsb=weight_error)
    return values


def test_printed_output_passes_the_arithmetic():
    mim_model.check_arithmetic(mim_model.parse_bench(GOOD))


@pytest.mark.parametrize("scale", [1 + 0.99e-5, 1 - 0.99e-5])
def test_unit_just_inside_the_arithmetic_tolerance_passes(scale):
    mim_model.check_arithmetic(figures() | {"unit_ff": 34.445 * scale})


@pytest.mark.parametrize("scale", [1 + 1.01e-5, 1 - 1.01e-5])
def test_unit_just_past_the_arithmetic_tolerance_fails(scale):
    values = figures() | {"unit_ff": 34.445 * scale}
    with pytest.raises(BenchError, match="is not the bits' sum over 64"):
        mim_model.check_arithmetic(values)


def test_weight_error_just_inside_the_arithmetic_tolerance_passes():
    mim_model.check_arithmetic(figures(weight_error=0.99e-4))


def test_weight_error_just_past_the_arithmetic_tolerance_fails():
    with pytest.raises(BenchError, match="weight_err_lsb of 0.000101 is not the bits'"):
        mim_model.check_arithmetic(figures(weight_error=1.01e-4))


def test_deck_weight_error_of_the_wrong_bit_fails():
    # the deck printing bit 4's error while bit 1 is worse
    bits = [1.0, 1.10, 2.0, 4.0, 7.97, 16.0, 32.0]
    total = sum(bits)
    values = figures(unit=total / 64, weight_error=abs(7.97 / total * 64 - 8), bits=bits)
    with pytest.raises(BenchError, match="is not the bits'"):
        mim_model.check_arithmetic(values)


@pytest.mark.parametrize("scale", [1.0299, 0.9701])
def test_unit_just_inside_the_hand_tolerance_passes(scale):
    mim_model.check_hand(figures(unit=34.62225 * scale), 34.62225)


@pytest.mark.parametrize("scale, sign", [(1.0301, "+3.01%"), (0.9699, "-3.01%")])
def test_unit_just_past_the_hand_tolerance_fails(scale, sign):
    with pytest.raises(BenchError, match=f"is {re.escape(sign)} from the hand calculation"):
        mim_model.check_hand(figures(unit=34.62225 * scale), 34.62225)


def test_equal_units_just_inside_the_limits_pass():
    bits = [weight * 34.445 for weight in mim_model.WEIGHTS]
    bits[2] *= 1 + 0.99e-3
    bits[5] *= 1 - 0.99e-3
    mim_model.check_equal_units(figures(weight_error=0.99e-3, bits=bits))


@pytest.mark.parametrize("error", [1e-3, 1.01e-3])
def test_weight_error_at_or_past_the_equal_units_limit_fails(error):
    with pytest.raises(BenchError, match=f"weight_err_lsb of {error:g} is not under 0.001 LSB"):
        mim_model.check_equal_units(figures(weight_error=error))


@pytest.mark.parametrize("scale, sign", [(1 + 1.01e-3, "+0.101%"), (1 - 1.01e-3, "-0.101%")])
def test_bit_just_past_its_weight_fails(scale, sign):
    bits = [weight * 34.445 for weight in mim_model.WEIGHTS]
    bits[4] *= scale
    with pytest.raises(BenchError, match=f"c_b4_ff of [0-9.]+ fF is {re.escape(sign)} from 8 x unit_ff"):
        mim_model.check_equal_units(figures(bits=bits))


# BENCH RUNS

def library():
    path = mim_model.kit_root() / LIBRARY
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


def stand_in(folder, widths=(mim_model.UNIT_WIDTH,) * len(mim_model.WEIGHTS)):
    """A schematic of mim_array6 with bit k's units widths[k] wide, inside a ring of dummy units."""
    lines = ["* mim_array6 stand-in, written by tests/test_mim_bench.py",
             ".subckt mim_array6 TOP B0 B1 B2 B3 B4 B5 B6 VSS"]
    for bit, (weight, width) in enumerate(zip(mim_model.WEIGHTS, widths)):
        for unit in range(weight):
            lines.append(f"XB{bit}_{unit} TOP B{bit} {tech.MIM} w={width:g} l={mim_model.UNIT_LENGTH:g}")
    for dummy in range(DUMMIES):
        lines.append(f"XDUMMY_{dummy} VSS VSS {tech.MIM} w={mim_model.UNIT_WIDTH:g} l={mim_model.UNIT_LENGTH:g}")
    lines.append(".ends mim_array6")
    path = folder / "mim_array6.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_bench(netlist, folder, bench=None):
    """The bench deck at tt behind the header that signoff would give it, in its own folder with one thread."""
    bench = bench if bench is not None else BENCH.read_text()
    _, body = bench.split("\n", 1)
    header = [
        "* mim_array bench at tt, written by tests/test_mim_bench.py",
        f".lib {library()} tt",
        ".temp 27",
        ".option seed=1",
        ".param vdd=3.3",
        f".include {netlist}",
    ]
    text, returncode = ngspice(folder, header, body)
    if returncode != 0:
        pytest.fail(f"ngspice exited with {returncode} (run folder {folder})")
    return mim_model.parse_bench(text)


@pytest.fixture(scope="module")
def schematic(built_repository):
    """build/spice/mim_array6.spice, brought up to date by make all."""
    path = built_repository / "build" / "spice" / "mim_array6.spice"
    if not path.is_file():
        pytest.fail(f"make all left no {path}")
    return path


def test_each_bit_reads_its_own_run(tmp_path):
    # Give every bit a unit of its own width, so that a bit read from another bit's run shows.
    widths = (4.0, 4.5, 5.0, 5.5, 6.0, 6.5, 7.0)
    netlist = stand_in(tmp_path, widths)
    values = run_bench(netlist, tmp_path / "run")
    mim_model.check_arithmetic(values)
    for name, weight, width in zip(mim_model.BITS, mim_model.WEIGHTS, widths):
        assert values[name] > 0
        assert values[name] == pytest.approx(weight * mim_model.hand_unit_ff(width=width), rel=1e-5)


def test_bench_without_a_bit_run_fails(tmp_path):
    bench = BENCH.read_text()
    run = "alter @vb3[acmag] = 1\nac lin 1 1meg 1meg\n"
    assert bench.count(run) == 1
    netlist = stand_in(tmp_path)
    with pytest.raises(BenchError, match="problem line"):
        run_bench(netlist, tmp_path / "run", bench.replace(run, "alter @vb3[acmag] = 1\n"))


def test_schematic_unit_matches_the_hand_calculation(schematic, tmp_path):
    values = run_bench(schematic, tmp_path / "run")
    mim_model.check_arithmetic(values)
    mim_model.check_hand(values, mim_model.hand_unit_ff())
    mim_model.check_equal_units(values)
