import math
import os
import re
import shutil
import statistics
import subprocess
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from dogstim import unit_sizing
from dogstim.device import UnitDevice, unit_device

REPOSITORY = Path(__file__).resolve().parents[1]

# OPERATING POINT
# The unit's drain sits at its allotment in the headroom table of the channel plan (Budgets),
# which is its Vdsat plus 0.35 V.

UNIT_CURRENT = 8e-6
UNIT_DRAIN = 0.90
HEADROOM_MIN = 0.35
GATE_SWEEP = (0.3, 3.0, 0.001)
CURRENT_TOLERANCE = 1e-3


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temperature: int


CORNERS = (Corner("tt", "tt", 27), Corner("ss_cold", "ss", -40), Corner("ff_hot", "ff", 85))
MISMATCH_SECTION = "tt_mm"
MISMATCH_TEMPERATURE = 27
PAIRS = 200

# TARGET
# From the channel plan, section Matching, and the INL and DNL rows of the channel's limits.

UNITS = 31
SIGMAS = 3
DNL_DESIGN = 0.4
INL_LIMIT = 0.5
INL_SYSTEMATIC = 0.05

# PMOS MIRROR
# The channel plan gives the mirror a sigma of 0.5% and asks for the margin by which a 40-sample
# sigma is itself uncertain.

MIRROR_CURRENT = 248e-6
MIRROR_SUPPLY = 5.0
MIRROR_SIGMA_BUDGET = 0.005
MIRROR_SAMPLES = 40
MIRROR_AREA_MIN = 200.0
MIRROR_LENGTH_MIN = 2.0

# The headroom table of the channel plan (Budgets) gives the mirror its Vdsat plus margin in 0.60 V.
# Keep 0.10 V of that, so that the low-voltage cascode holds the mirror device in saturation.
MIRROR_ALLOTMENT = 0.60
MIRROR_MARGIN = 0.10
MIRROR_VDSAT_MAX = MIRROR_ALLOTMENT - MIRROR_MARGIN
MIRROR_WIDTH = 10.0

# CANDIDATES
# One fixed seed for each Monte Carlo run, so that a candidate keeps its draws wherever it sits
# in the list.


@dataclass(frozen=True)
class Candidate:
    unit: UnitDevice
    seed: int

    @property
    def area(self):
        return round(self.unit.width * self.unit.length * self.unit.fingers, 6)


def unit(width, length, fingers):
    return UnitDevice("n", width, length, fingers, dummies=0)


def mirror(length, fingers, seed):
    return Candidate(UnitDevice("p", MIRROR_WIDTH, length, fingers, dummies=0), seed)


CANDIDATES = (
    Candidate(unit(0.5, 2.0, 1), 1101),
    Candidate(unit(1.0, 1.0, 1), 1102),
    Candidate(unit(0.75, 2.0, 1), 1103),
    Candidate(unit(1.0, 1.5, 1), 1104),
    Candidate(unit(1.0, 2.0, 1), 1105),
    Candidate(unit(2.0, 1.0, 1), 1106),
    Candidate(unit(1.0, 1.0, 2), 1107),
    Candidate(unit(2.0, 1.5, 1), 1108),
    Candidate(unit(1.0, 3.0, 1), 1109),
    Candidate(unit(1.0, 2.0, 2), 1110),
    Candidate(unit(2.0, 2.0, 1), 1111),
    Candidate(unit(1.0, 4.0, 1), 1112),
    Candidate(unit(4.0, 1.0, 1), 1113),
    Candidate(unit(2.0, 2.0, 2), 1114),
    Candidate(unit(2.0, 4.0, 1), 1115),
    Candidate(unit(4.0, 2.0, 1), 1116),
    Candidate(unit(2.0, 4.0, 2), 1117),
    Candidate(unit(4.0, 4.0, 1), 1118),
)

# Go to 20 fingers only at L = 3 um, where they bracket the choice from above. At L = 4 and 6 um a
# side of 20 fingers has more gate area than the choice and could not be chosen.
MIRRORS = (
    mirror(3.0, 8, 2101),
    mirror(4.0, 8, 2102),
    mirror(6.0, 8, 2103),
    mirror(3.0, 12, 2104),
    mirror(4.0, 12, 2105),
    mirror(6.0, 12, 2106),
    mirror(3.0, 16, 2107),
    mirror(4.0, 16, 2108),
    mirror(6.0, 16, 2109),
    mirror(3.0, 20, 2110),
)

MULTIPLIER_SEEDS = {"separate": 3101, "multiplied": 3102}


# ERRORS

class StudyError(RuntimeError):
    """A study that cannot finish: a failed run, an unparsed value or no qualifying size."""


class OutputError(StudyError):
    """An ngspice output that holds an error line, a missing, NaN or unparsed value, or ends early."""


# TARGET DERIVATION

def sigma_targets():
    """The largest sigma_u (as a fraction of the unit current) that each matching row allows."""
    dnl = DNL_DESIGN / (SIGMAS * math.sqrt(UNITS))
    inl_factor = max(math.sqrt(code * (UNITS - code) / UNITS) for code in range(1, UNITS))
    inl = (INL_LIMIT - INL_SYSTEMATIC) / (SIGMAS * inl_factor)
    return {"dnl": dnl, "inl": inl, "inl_factor": inl_factor, "target": min(dnl, inl)}


def mirror_sigma_limit():
    """The mirror's sigma budget less the relative uncertainty of a sigma from 40 samples."""
    uncertainty = 1 / math.sqrt(2 * (MIRROR_SAMPLES - 1))
    return MIRROR_SIGMA_BUDGET / (1 + uncertainty), uncertainty


# STATISTICS

def relative_sigma(currents):
    """Sample standard deviation (ddof 1) over the mean."""
    return statistics.stdev(currents) / statistics.fmean(currents)


def pair_sigma(currents):
    """Sample standard deviation of (I1 - I2) / ((I1 + I2) / 2) over pairs in order."""
    if len(currents) % 2:
        raise StudyError(f"{len(currents)} unit currents do not form pairs")
    errors = [(first - second) / ((first + second) / 2)
              for first, second in zip(currents[0::2], currents[1::2])]
    return statistics.stdev(errors)


# CHOICE

def headroom_failure(headrooms):
    """The worst corner if it leaves less than HEADROOM_MIN, else None."""
    worst = min(sorted(headrooms), key=lambda corner: headrooms[corner])
    return worst if headrooms[worst] < HEADROOM_MIN else None


def unit_verdict(result, target):
    if result["sigma_u"] > target:
        return f"sigma_u above {percent(target, 3)}%"
    corner = headroom_failure(result["headroom"])
    if corner:
        return f"headroom below {HEADROOM_MIN:.2f} V at {corner}"
    return None


def choose_unit(results, target):
    """The smallest gate area that meets the sigma target and the headroom, ties to the smaller sigma_u."""
    passing = [result for result in results if unit_verdict(result, target) is None]
    if not passing:
        raise StudyError(f"no unit candidate meets sigma_u of {percent(target, 3)}% and "
                         f"{HEADROOM_MIN} V of headroom at every corner")
    return min(passing, key=lambda result: (result["candidate"].area, result["sigma_u"],
                                            unit_key(result["candidate"].unit)))


def mirror_headroom_failure(vdsat):
    """The corner of the largest Vdsat if that Vdsat is above MIRROR_VDSAT_MAX, else None."""
    worst = max(sorted(vdsat), key=lambda corner: vdsat[corner])
    return worst if vdsat[worst] > MIRROR_VDSAT_MAX else None


def mirror_refusal(result, limit=None):
    """The rule that refuses a mirror size and why, or None. Without a limit the sigma is not judged."""
    device = result["candidate"].unit
    if unit_sizing.in_pfet_band(device.length):
        return "length", "L in the pfet band of row R1"
    if device.length < MIRROR_LENGTH_MIN:
        return "length", f"L under {MIRROR_LENGTH_MIN:g} um"
    if result["candidate"].area < MIRROR_AREA_MIN:
        return "area", f"gate area under {MIRROR_AREA_MIN:g} um2"
    corner = mirror_headroom_failure(result["vdsat"])
    if corner:
        return "headroom", f"headroom below {MIRROR_MARGIN:.2f} V at {corner}"
    if limit is None:
        return None
    if result["sigma"] is None:
        raise StudyError(f"{result['candidate'].unit.name}: no mirror sigma to judge")
    if result["sigma"] > limit:
        return "sigma", f"sigma above {percent(limit, 3)}%"
    return None


def mirror_verdict(result, limit=None):
    """Why a mirror size is refused, else None. Without a limit, only the rules short of the Monte Carlo."""
    refusal = mirror_refusal(result, limit)
    return refusal[1] if refusal else None


def choose_mirror(results, limit):
    """The smallest gate area a side that meets every rule, ties to the smaller sigma."""
    passing = [result for result in results
               if result["sigma"] is not None and mirror_verdict(result, limit) is None]
    if not passing:
        raise StudyError(f"no PMOS mirror size meets a sigma of {percent(limit, 3)}% with Vdsat of at "
                         f"most {MIRROR_VDSAT_MAX:.2f} V at every corner")
    return min(passing, key=lambda result: (result["candidate"].area, result["sigma"],
                                            unit_key(result["candidate"].unit)))


def monte_carlo_groups(results):
    """The mirror sizes that meet every rule short of the Monte Carlo, by gate area, smallest first."""
    groups = {}
    for result in results:
        if mirror_verdict(result) is None:
            groups.setdefault(result["candidate"].area, []).append(result)
    return [sorted(groups[area], key=lambda result: unit_key(result["candidate"].unit))
            for area in sorted(groups)]


def unit_key(device):
    return (device.width * device.length * device.fingers, device.width, device.length, device.fingers)


def percent(value, digits=2):
    return f"{value * 100:.{digits}f}"


# PARSING

DONE = "SIZING DONE"
VALUE_LINE = re.compile(r"^\s*(\S+)\s*=\s*(.*?)\s*$")
ERROR_LINE = re.compile(r"\b(error|warning|failed|fatal|abort\w*|iteration limit|"
                        r"timestep too small|singular)\b", re.IGNORECASE)


def named_values(lines, expected, error):
    """The value printed under each expected name, once and finite, or the error naming the first problem."""
    found = {}
    wanted = set(expected)
    for line in lines:
        match = VALUE_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, value = match.groups()
        if name in found:
            raise error(f"{name} is printed twice")
        try:
            figure = float(value)
        except ValueError:
            raise error(f"cannot parse the value {value!r} of {name}") from None
        if not math.isfinite(figure):
            raise error(f"{name} is {value}")
        found[name] = figure
    missing = [name for name in expected if name not in found]
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise error(f"no value for {missing[0]}{more}")
    return found


def parse_output(text, expected):
    """The named values of an ngspice run, or OutputError naming the first problem."""
    lines = text.splitlines()
    for line in lines:
        if ERROR_LINE.search(line):
            raise OutputError(f"ngspice error line: {line.strip()}")
    if DONE not in (line.strip() for line in lines):
        raise OutputError(f"output is truncated, it ends before {DONE}")

    return named_values(lines, expected, OutputError)


# DECKS

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    return path


def subcircuit(device, name=None):
    generated = unit_device(device, name=name)
    if any(item.dummy for item in generated.instances):
        raise StudyError(f"{generated.name} has dummy fingers, which the study does not simulate")
    return generated.spice()


def multiplied_subcircuit(device, name):
    """One kit instance with m=2, which draws a single mismatch value for both copies."""
    return (f".subckt {name} D G S B\n"
            f"XM0 D G S B {device.model} w={device.width:g} l={device.length:g} m=2\n"
            f".ends {name}\n")


def header(title, section, temperature, seed=None):
    # Use KLU, because Sparse 1.3 spends most of a large operating point reordering the matrix
    lines = [title, f".lib {library()} {section}", f".temp {temperature}", ".option klu"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines


def finger_names(device):
    return [f"xm{index}" for index in range(device.fingers)]


def corner_deck(corner, devices):
    """A gate sweep of every device at once, then an operating point at each device's own gate voltage."""
    lines = header(f"* unit operating point at {corner.name}, written by dogstim.sizing",
                   corner.section, corner.temperature)
    for device in devices:
        lines.append(subcircuit(device).rstrip())

    # Name every node and vector after its device, so that an ngspice message names the candidate
    lines.append("Vsweep sweep 0 0")
    for device in devices:
        name = device.name
        lines.append(f"Vg_{name} g_{name} sweep 0")
        lines.append(f"Vd_{name} d_{name} 0 {UNIT_DRAIN}")
        lines.append(f"X_{name} d_{name} g_{name} 0 0 {name}")

    start, stop, step = GATE_SWEEP
    control = [".control", "set numdgt=10", f"dc vsweep {start} {stop} {step}"]
    for device in devices:
        control.append(f"meas dc sweep_{device.name} when i(vd_{device.name})=-{UNIT_CURRENT:g}")
    control.append("alter vsweep dc = 0")
    for device in devices:
        control.append(f"alter vg_{device.name} dc = $&sweep_{device.name}")
    control.append("op")
    expected = []
    for device in devices:
        name = device.name
        names = [f"gate_{name}", f"current_{name}"]
        control.append(f"let gate_{name} = v(g_{name})")
        control.append(f"let current_{name} = -i(vd_{name})")
        for finger in finger_names(device):
            names.append(f"vdsat_{name}_{finger}")
            control.append(f"let vdsat_{name}_{finger} = @m.x_{name}.{finger}.m{device.model}[vdsat]")
        control.append("print " + " ".join(names))
        expected.extend(names)
    control += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", expected


def side_deck(corner, sides):
    """One operating point of every mirror side, each diode-connected on its own ideal MIRROR_CURRENT."""
    lines = header(f"* mirror side operating point at {corner.name}, written by dogstim.sizing",
                   corner.section, corner.temperature)
    for device in sides:
        lines.append(subcircuit(device).rstrip())

    lines.append(f"Vsupply supply 0 {MIRROR_SUPPLY}")
    for device in sides:
        name = device.name
        lines.append(f"Vs_{name} supply s_{name} 0")
        lines.append(f"Iin_{name} d_{name} 0 {MIRROR_CURRENT:g}")
        lines.append(f"X_{name} d_{name} d_{name} s_{name} supply {name}")

    control = [".control", "set numdgt=10", "op"]
    expected = []
    for device in sides:
        name = device.name
        names = [f"current_{name}"]
        control.append(f"let current_{name} = i(vs_{name})")
        for finger in finger_names(device):
            names.append(f"vdsat_{name}_{finger}")
            control.append(f"let vdsat_{name}_{finger} = @m.x_{name}.{finger}.m{device.model}[vdsat]")
        control += print_lines(names)
        expected.extend(names)
    control += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", expected


def pairs_deck(title, subckt, name, gate, seed, pairs=PAIRS):
    """2 x pairs units at one gate voltage, each drain held at UNIT_DRAIN by its own source."""
    lines = header(f"* {title}, written by dogstim.sizing", MISMATCH_SECTION, MISMATCH_TEMPERATURE, seed)
    lines.append(subckt.rstrip())
    lines.append(f"Vg g 0 {gate:.10g}")
    expected = []
    for pair in range(pairs):
        for side in "ab":
            unit_name = f"p{pair}{side}"
            lines.append(f"Vd_{unit_name} d_{unit_name} 0 {UNIT_DRAIN}")
            lines.append(f"X_{unit_name} d_{unit_name} g 0 0 {name}")
            expected.append(f"i(vd_{unit_name})")
    control = [".control", "set numdgt=10", "op"]
    control += print_lines(expected)
    control += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", expected


def mirror_deck(candidate, pairs=PAIRS):
    """Mirror pairs fed by an ideal input current, each output drain held at its input's voltage."""
    device = candidate.unit
    lines = header(f"* PMOS mirror pairs {device.name}, written by dogstim.sizing",
                   MISMATCH_SECTION, MISMATCH_TEMPERATURE, candidate.seed)
    lines.append(subcircuit(device).rstrip())
    lines.append(f"Vdd vdd 0 {MIRROR_SUPPLY}")
    expected = []
    for pair in range(pairs):
        lines.append(f"Iin_p{pair} in_p{pair} 0 {MIRROR_CURRENT:g}")
        lines.append(f"Xin_p{pair} in_p{pair} in_p{pair} vdd vdd {device.name}")
        lines.append(f"Xout_p{pair} out_p{pair} in_p{pair} vdd vdd {device.name}")
        lines.append(f"Vout_p{pair} out_p{pair} hold_p{pair} 0")
        lines.append(f"Ehold_p{pair} hold_p{pair} 0 in_p{pair} 0 1")
        expected.append(f"i(vout_p{pair})")
    control = [".control", "set numdgt=10", "op"]
    control += print_lines(expected)
    control += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", expected


def print_lines(names, per_line=10):
    return ["print " + " ".join(names[start:start + per_line]) for start in range(0, len(names), per_line)]


# RUNS

@dataclass(frozen=True)
class Run:
    name: str
    subject: str
    deck: str
    expected: tuple


def execute(run, out):
    """Run one deck in its own folder with one ngspice thread, and return its parsed values."""
    folder = Path(out) / run.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(run.deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError(f"{run.subject}: ngspice is not on PATH (run folder {folder})") from None
    text = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(text)
    if result.returncode != 0:
        raise StudyError(f"{run.subject}: ngspice exited with {result.returncode} (run folder {folder})")
    try:
        return parse_output(text, run.expected)
    except OutputError as error:
        raise OutputError(f"{run.subject}: {error} (run folder {folder})") from None


def execute_all(runs, out, jobs):
    """Every run through a pool of jobs workers, stopping at the first failure."""
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(execute, run, out): run for run in runs}
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in done if future.exception()]
        if failed:
            for future in pending:
                future.cancel()
            first = min(failed, key=lambda future: futures[future].name)
            raise first.exception()
        for future, run in futures.items():
            results[run.name] = future.result()
    return results


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError("ngspice is not on PATH") from None
    match = re.search(r"\bngspice-(\S+)", result.stdout)
    if result.returncode != 0 or not match:
        raise StudyError("ngspice --version printed no version")
    return f"ngspice-{match.group(1)}"


# STUDY STEPS

def corner_runs(devices):
    runs = []
    for corner in CORNERS:
        deck, expected = corner_deck(corner, devices)
        runs.append(Run(f"corner_{corner.name}", f"unit operating points at {corner.name}",
                        deck, tuple(expected)))
    return runs


def side_runs(sides):
    runs = []
    for corner in CORNERS:
        deck, expected = side_deck(corner, sides)
        runs.append(Run(f"sides_{corner.name}", f"mirror side operating points at {corner.name}",
                        deck, tuple(expected)))
    return runs


def worst_vdsat(device, current, target, run_values, corner, folder):
    """The largest finger Vdsat of a device, after checking its current and every finger's Vdsat."""
    if abs(current / target - 1) > CURRENT_TOLERANCE:
        raise StudyError(f"{device.name}: {current * 1e6:.4f} uA at {corner.name} instead of "
                         f"{target * 1e6:g} uA (run folder {folder})")

    # Refuse a finger's Vdsat of zero or below, which would pass the headroom rule unseen
    fingers = {finger: run_values[f"vdsat_{device.name}_{finger}"] for finger in finger_names(device)}
    for finger, vdsat in fingers.items():
        if vdsat <= 0:
            raise StudyError(f"{device.name}: Vdsat of {vdsat:g} V in finger {finger} at "
                             f"{corner.name} is not positive (run folder {folder})")
    return max(fingers.values())


def operating_points(devices, values, out):
    """Gate voltage and worst finger Vdsat of every device at every corner, from the corner runs."""
    points = {}
    for corner in CORNERS:
        run_values = values[f"corner_{corner.name}"]
        folder = Path(out) / f"corner_{corner.name}"
        for device in devices:
            vdsat = worst_vdsat(device, run_values[f"current_{device.name}"], UNIT_CURRENT, run_values,
                                corner, folder)
            points[device, corner.name] = {"gate": run_values[f"gate_{device.name}"], "vdsat": vdsat}
    return points


def side_points(sides, values, out):
    """Worst finger Vdsat of every mirror side at every corner, from the side runs."""
    points = {}
    for corner in CORNERS:
        run_values = values[f"sides_{corner.name}"]
        folder = Path(out) / f"sides_{corner.name}"
        for device in sides:
            points[device, corner.name] = worst_vdsat(device, run_values[f"current_{device.name}"],
                                                      MIRROR_CURRENT, run_values, corner, folder)
    return points


def pairs_run(candidate, gate):
    device = candidate.unit
    deck, expected = pairs_deck(f"unit pairs {device.name}", subcircuit(device), device.name,
                                gate, candidate.seed)
    return Run(f"pairs_{device.name}", f"unit pairs of {device.name}", deck, tuple(expected))


def multiplier_runs(device, gate):
    separate = UnitDevice("n", device.width, device.length, 2, dummies=0)
    multiplied_name = f"{separate.name}_m2"
    decks = {
        "separate": pairs_deck(f"two instances {separate.name}", subcircuit(separate), separate.name,
                               gate, MULTIPLIER_SEEDS["separate"]),
        "multiplied": pairs_deck(f"one instance with m=2 {multiplied_name}",
                                 multiplied_subcircuit(separate, multiplied_name), multiplied_name,
                                 gate, MULTIPLIER_SEEDS["multiplied"]),
    }
    return [Run(f"multiplier_{kind}", f"m=2 comparison ({kind}) of {separate.name}", deck, tuple(expected))
            for kind, (deck, expected) in decks.items()]


def unit_currents(values, run, out):
    currents = [-values[name] for name in run.expected]
    if min(currents) <= 0:
        raise StudyError(f"{run.subject}: a unit current is not positive (run folder {Path(out) / run.name})")
    return currents


def mirror_run(candidate):
    device = candidate.unit
    deck, expected = mirror_deck(candidate)
    return Run(f"mirror_{device.name}", f"PMOS mirror pairs of {device.name}", deck, tuple(expected))


def mirror_errors(values, run, out):
    ratios = [values[name] / MIRROR_CURRENT for name in run.expected]
    if min(ratios) <= 0:
        raise StudyError(f"{run.subject}: a mirror output current is not positive "
                         f"(run folder {Path(out) / run.name})")
    return [ratio - 1 for ratio in ratios]


def check_candidates(candidates, mirrors):
    seeds = [item.seed for item in candidates] + [item.seed for item in mirrors]
    seeds += list(MULTIPLIER_SEEDS.values())
    if len(set(seeds)) != len(seeds):
        raise StudyError("two runs share a seed")
    names = [item.unit.name for item in candidates]
    if len(set(names)) != len(names):
        raise StudyError("two unit candidates are the same size")
    names = [item.unit.name for item in mirrors]
    if len(set(names)) != len(names):
        raise StudyError("two mirror sizes are the same")
    for item in candidates:
        if item.unit.kind != "n" or item.unit.dummies:
            raise StudyError(f"{item.unit.name}: a unit candidate must be an nfet without dummy fingers")
    for item in mirrors:
        if item.unit.kind != "p" or item.unit.dummies:
            raise StudyError(f"{item.unit.name}: a mirror size must be a pfet without dummy fingers")
        if unit_sizing.in_pfet_band(item.unit.length):
            low, high = unit_sizing.PFET_LENGTH_BAND
            raise StudyError(f"{item.unit.name}: pfet L of {item.unit.length:g} um lies in the band of "
                             f"{low} to {high} um (doc/design_review.rst, row R1)")


def study(out, jobs, candidates=CANDIDATES, mirrors=MIRRORS):
    check_candidates(candidates, mirrors)
    version = ngspice_version()
    targets = sigma_targets()
    mirror_limit, sample_uncertainty = mirror_sigma_limit()

    # OPERATING POINTS
    # Every finger size also gets a two-finger unit, which the m=2 comparison biases at 8 uA. The
    # mirror sides get runs of their own, because in the unit decks the gate sweep would evaluate
    # them at every one of its 2,700 steps, which costs more than a second run.
    companions = {UnitDevice("n", item.unit.width, item.unit.length, 2, dummies=0) for item in candidates}
    devices = sorted({item.unit for item in candidates} | companions, key=unit_key)
    sides = sorted((item.unit for item in mirrors), key=unit_key)
    values = execute_all(corner_runs(devices) + side_runs(sides), out, jobs)
    points = operating_points(devices, values, out)
    vdsat = side_points(sides, values, out)

    mirror_results = []
    for item in mirrors:
        corners = {corner.name: vdsat[item.unit, corner.name] for corner in CORNERS}
        mirror_results.append({
            "candidate": item,
            "vdsat": corners,
            "headroom": {name: MIRROR_ALLOTMENT - value for name, value in corners.items()},
            "sigma": None,
            "mean": None,
        })
    rounds = [[(result, mirror_run(result["candidate"])) for result in group]
              for group in monte_carlo_groups(mirror_results)]
    if not rounds:
        raise StudyError(f"no PMOS mirror size keeps Vdsat at or under {MIRROR_VDSAT_MAX:.2f} V at every "
                         "corner with the length and area rules")

    # UNIT PAIRS AND SMALLEST MIRROR PAIRS
    # Submit the mirror pairs first, because each takes several times as long as a unit's pairs.
    runs = [pairs_run(item, points[item.unit, "tt"]["gate"]) for item in candidates]
    values.update(execute_all([run for _, run in rounds[0]] + runs, out, jobs))

    results = []
    for item, run in zip(candidates, runs):
        currents = unit_currents(values[run.name], run, out)
        results.append({
            "candidate": item,
            "gate": points[item.unit, "tt"]["gate"],
            "headroom": {corner.name: UNIT_DRAIN - points[item.unit, corner.name]["vdsat"]
                         for corner in CORNERS},
            "sigma_u": relative_sigma(currents),
            "pair_sigma": pair_sigma(currents),
            "mean": statistics.fmean(currents),
        })

    # LARGER MIRROR PAIRS
    # A larger gate area cannot be chosen once a smaller one meets every rule, so its Monte Carlo
    # runs only while none has.
    for index, group in enumerate(rounds):
        if index:
            values.update(execute_all([run for _, run in group], out, jobs))
        for result, run in group:
            errors = mirror_errors(values[run.name], run, out)
            result.update(sigma=statistics.stdev(errors), mean=statistics.fmean(errors))
        if any(mirror_verdict(result, mirror_limit) is None for result, _ in group):
            break

    # CHOICE AND M=2
    chosen = choose_unit(results, targets["target"])
    chosen_mirror = choose_mirror(mirror_results, mirror_limit)
    device = chosen["candidate"].unit
    companion = UnitDevice("n", device.width, device.length, 2, dummies=0)
    runs = multiplier_runs(device, points[companion, "tt"]["gate"])
    values = execute_all(runs, out, jobs)
    multiplier = {}
    for kind, run in zip(MULTIPLIER_SEEDS, runs):
        currents = unit_currents(values[run.name], run, out)
        multiplier[kind] = {"sigma_u": relative_sigma(currents), "mean": statistics.fmean(currents),
                            "seed": MULTIPLIER_SEEDS[kind]}

    return {
        "version": version,
        "targets": targets,
        "mirror_limit": mirror_limit,
        "sample_uncertainty": sample_uncertainty,
        "results": results,
        "chosen": chosen,
        "mirrors": mirror_results,
        "chosen_mirror": chosen_mirror,
        "multiplier": multiplier,
        "seeds": seed_table(candidates, mirror_results),
    }


def seed_table(candidates, mirror_results):
    return {
        "unit pairs": sorted(item.seed for item in candidates),
        "mirror pairs": sorted(result["candidate"].seed for result in mirror_results
                               if result["sigma"] is not None),
        "the m=2 comparison": sorted(MULTIPLIER_SEEDS.values()),
    }
