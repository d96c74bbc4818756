import re
from pathlib import Path

from dogstim.kit_parameters import ModelError, kit_root, spice_number, written_values
from dogstim.sizing import named_values

# ARRAY
# Bit weights of mim_array6 and the drawn size of its sky130_fd_pr__cap_mim_m3_1 unit, in um.

WEIGHTS = (1, 1, 2, 4, 8, 16, 32)
UNITS = sum(WEIGHTS)
UNIT_WIDTH = 4.0
UNIT_LENGTH = 4.0

BITS = tuple(f"c_b{bit}_ff" for bit in range(len(WEIGHTS)))
FIGURES = BITS + ("unit_ff", "weight_err_lsb")

# LIMITS
# The bench against the hand calculation, and the schematic's equal units against their weights.

HAND_TOLERANCE = 0.03
EQUAL_UNITS_ERROR_MAX = 0.001
BIT_TOLERANCE = 0.001

# ngspice prints 7 significant digits, so a figure worked out again from the printed bits may differ
# from the deck's own by a few parts in 1e6 of the full scale.
ARITHMETIC_UNIT_TOLERANCE = 1e-5
ARITHMETIC_WEIGHT_TOLERANCE = 1e-4

# KIT FILES
# signoff simulates the kit's combined library, whose cap_mim_m3_1 has an area term alone:
# sw_cap_mim_ca in F/um2 times the plate grown by sw_cap_mim_dw (in m) on each side. The nominal file
# writes each value as {NOMINAL+corner_factor*0.0}, followed by a Monte Carlo term that is zero outside
# a Monte Carlo run.

PARAMETER_FILE = Path("libs.tech/combined/continuous/parameters_cap_nom.spice")
PARAMETERS = ("sw_cap_mim_ca", "sw_cap_mim_dw")


class BenchError(ValueError):
    """A bench output that holds a problem line or a missing or garbled figure, or figures that miss a limit."""


# KIT PARAMETERS

NOMINAL = re.compile(r"\{\s*(\S+?)\s*\+\s*corner_factor\s*\*\s*(\S+?)\s*\}"
                     r"(?:\s*\+\s*process_mc_factor\s*\*\s*MC_PR_SWITCH\s*\*.*)?", re.IGNORECASE)


def nominal_value(name, expression, path):
    """The nominal of {NOMINAL+corner_factor*0.0}, or ModelError."""
    match = NOMINAL.fullmatch(expression.strip())
    if not match:
        raise ModelError(f"cannot parse the value {expression.strip()!r} of {name} in {path}")
    try:
        nominal, step = (spice_number(text) for text in match.groups())
    except ValueError:
        raise ModelError(f"cannot parse the value {expression.strip()!r} of {name} in {path}") from None
    if step != 0:
        raise ModelError(f"{name} in {path} moves with corner_factor, so it is not a nominal value")
    return nominal


def read_parameters(path, names):
    """The nominal value of each name from the .param statements of one kit file."""
    written = written_values(path, names, pairs=False)
    return {name: nominal_value(name, expression, path) for name, expression in written.items()}


def kit_parameters(pdk_root=None):
    return read_parameters(kit_root(pdk_root) / PARAMETER_FILE, PARAMETERS)


# HAND CALCULATION

def unit_capacitance(sw_cap_mim_ca, sw_cap_mim_dw, width=UNIT_WIDTH, length=UNIT_LENGTH):
    """One kit MIM unit outside Monte Carlo, in F: the area term of the plate grown by sw_cap_mim_dw."""
    return sw_cap_mim_ca * (width + sw_cap_mim_dw * 1e6) * (length + sw_cap_mim_dw * 1e6)


def hand_unit_ff(pdk_root=None, width=UNIT_WIDTH, length=UNIT_LENGTH):
    return unit_capacitance(**kit_parameters(pdk_root), width=width, length=length) * 1e15


# BENCH OUTPUT

PROBLEM_LINE = re.compile(r"\b(error|warning|failed|fatal|abort\w*|cannot|can't|invalid|not available|"
                          r"singular|iteration limit|timestep too small)\b", re.IGNORECASE)

# Any warning voids the run, as does a message such as "Complex data cannot be used to fill an array of
# real data", which ngspice prints without the word error when a bit's capacitance is not stored.


def parse_bench(text):
    """The figures that the MIM array bench prints, or BenchError naming the first problem."""
    lines = text.splitlines()
    for line in lines:
        if PROBLEM_LINE.search(line):
            raise BenchError(f"ngspice problem line: {line.strip()}")

    return named_values(lines, FIGURES, BenchError)


# WEIGHT ARITHMETIC

def weight_errors(capacitances):
    """C_k / sum(C) * 64 - W_k of every bit, after refusing a capacitance that is not positive."""
    if len(capacitances) != len(WEIGHTS):
        raise BenchError(f"{len(capacitances)} bit capacitances for {len(WEIGHTS)} bits")
    for bit, capacitance in enumerate(capacitances):
        if capacitance <= 0:
            raise BenchError(f"bit {bit} reads {capacitance:g}, a capacitance that is not positive")
    total = sum(capacitances)
    return [capacitance / total * UNITS - weight for capacitance, weight in zip(capacitances, WEIGHTS)]


def weight_error(capacitances):
    """The largest |C_k / sum(C) * 64 - W_k| in LSB, and its bit."""
    errors = weight_errors(capacitances)
    worst = max(range(len(errors)), key=lambda bit: abs(errors[bit]))
    return abs(errors[worst]), worst


def bit_capacitances(figures):
    return [figures[name] for name in BITS]


def check_arithmetic(figures):
    """The deck's unit_ff and weight_err_lsb against the same arithmetic on the bits it printed."""
    capacitances = bit_capacitances(figures)
    error, _ = weight_error(capacitances)
    unit = sum(capacitances) / UNITS
    if abs(figures["unit_ff"] / unit - 1) > ARITHMETIC_UNIT_TOLERANCE:
        raise BenchError(f"unit_ff of {figures['unit_ff']:g} fF is not the bits' sum over {UNITS}, "
                         f"{unit:g} fF")
    if abs(figures["weight_err_lsb"] - error) > ARITHMETIC_WEIGHT_TOLERANCE:
        raise BenchError(f"weight_err_lsb of {figures['weight_err_lsb']:g} is not the bits' "
                         f"{error:g} LSB")


def check_hand(figures, hand_ff):
    """unit_ff within HAND_TOLERANCE of the hand calculation."""
    deviation = figures["unit_ff"] / hand_ff - 1
    if abs(deviation) > HAND_TOLERANCE:
        raise BenchError(f"unit_ff of {figures['unit_ff']:.4f} fF is {deviation * 100:+.2f}% from the "
                         f"hand calculation of {hand_ff:.4f} fF")


def check_equal_units(figures):
    """A schematic of equal units: weight_err_lsb under its limit and every bit at its weight times unit_ff."""
    if figures["weight_err_lsb"] >= EQUAL_UNITS_ERROR_MAX:
        raise BenchError(f"weight_err_lsb of {figures['weight_err_lsb']:g} is not under "
                         f"{EQUAL_UNITS_ERROR_MAX:g} LSB")
    for name, weight in zip(BITS, WEIGHTS):
        deviation = figures[name] / (weight * figures["unit_ff"]) - 1
        if abs(deviation) > BIT_TOLERANCE:
            raise BenchError(f"{name} of {figures[name]:.4f} fF is {deviation * 100:+.3f}% from "
                             f"{weight} x unit_ff")
