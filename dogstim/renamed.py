import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[1]
SCHEMATIC = REPOSITORY / "spice" / "stim_channel.spice"
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+")
INCLUDE = re.compile(r'^\.include\s+"([^"]+)"\s*$', re.IGNORECASE)
PREFIX = "XRENAMED"


class RenameError(ValueError):
    """A netlist that cannot be read or renamed."""


# READER

def statements(text):
    """The netlist's statements, each with its continuation lines joined, as (first line, text)."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not joined or joined[-1][1].lstrip().startswith("*"):
                raise RenameError(f"line {number}: a continuation with no statement above it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def model_of(fields):
    """The subcircuit or model an X line calls: its last field that is not a parameter."""
    names = [field for field in fields[1:] if "=" not in field]
    return names[-1] if names else None


def inlined(path):
    """The netlist at path with each .include of a file in the repository replaced by that file's text."""
    path = Path(path)
    if not path.is_file():
        raise RenameError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        found = INCLUDE.match(line)
        if not found:
            lines.append(line)
            continue
        included = REPOSITORY / found.group(1)
        if not included.is_file():
            raise RenameError(f"{path.name} includes {found.group(1)}, which is missing (run make all)")
        lines.append(f"* {found.group(1)}")
        lines.extend(included.read_text().splitlines())
    return "\n".join(lines) + "\n"


# RENAMING

def renamed_devices(text):
    """The netlist with every kit device's instance renamed XRENAMED1, XRENAMED2 and on in order.

    Nets, subcircuit names and subcircuit instances keep their names, so a bench that reads only ports
    and nets runs unchanged, and one that reads a device by name voids. Returns the text and the count.
    """
    lines = []
    count = 0
    for number, statement in statements(text):
        fields = statement.split()
        if fields and fields[0][0] in "xX" and KIT_DEVICE.fullmatch(model_of(fields) or ""):
            count += 1
            lines.append(" ".join([f"{PREFIX}{count}"] + fields[1:]))
        elif fields and fields[0][0] in "mM":
            raise RenameError(f"line {number}: {fields[0]} is a bare MOSFET, which the kit's devices never are")
        else:
            lines.append(statement)
    if count == 0:
        raise RenameError("the netlist holds no kit device")
    return "\n".join(lines) + "\n", count


# COMPARISON
# Two runs of the same rows agree where each figure is within the tolerance of its unit: 0.01 LSB,
# 0.01 percentage points and 1 ns, as the rows' own resolution, and elsewhere 0.01% of the value or
# 1e-4 in the row's unit, whichever is larger.

ABSOLUTE = {"LSB": 0.01, "%": 0.01, "us": 0.001}
RELATIVE = 1e-4
FLOOR = 1e-4
COLUMNS = ("row", "where", "value", "unit", "netlist")


def read_values(path):
    """The figures of a signoff values.csv as {(row, where): (value, unit)}, or RenameError."""
    path = Path(path)
    if not path.is_file():
        raise RenameError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise RenameError(f"{path}: the columns are {reader.fieldnames}, expected {', '.join(COLUMNS)}")
        values = {}
        for line, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise RenameError(f"{path} line {line}: cannot parse the value {record['value']!r}") from None
            if not math.isfinite(value):
                raise RenameError(f"{path} line {line}: the value {record['value']} is not finite")
            values[(record["row"], record["where"])] = (value, record["unit"])
    if not values:
        raise RenameError(f"{path} holds no figure")
    return values


def tolerance(value, unit):
    if unit in ABSOLUTE:
        return ABSOLUTE[unit]
    return max(abs(value) * RELATIVE, FLOOR)


def differences(reference, renamed):
    """Lines naming each figure that is missing from either run or differs beyond its tolerance."""
    problems = []
    for key in sorted(reference.keys() | renamed.keys()):
        row, where = key
        if key not in renamed:
            problems.append(f"{row} at {where}: missing from the renamed run")
            continue
        if key not in reference:
            problems.append(f"{row} at {where}: missing from the schematic's run")
            continue
        (first, unit), (second, other_unit) = reference[key], renamed[key]
        if unit != other_unit:
            problems.append(f"{row} at {where}: unit {unit} against {other_unit}")
        elif abs(second - first) > tolerance(first, unit):
            problems.append(f"{row} at {where}: {first:.9g} against {second:.9g} {unit}, "
                            f"beyond {tolerance(first, unit):.3g}")
    return problems


def bench_rows(config):
    """{bench: [rows]} of a signoff configuration and the files it includes, or RenameError."""
    config = Path(config)
    if not config.is_file():
        raise RenameError(f"{config} is missing")
    try:
        data = tomllib.loads(config.read_text())
        included = [REPOSITORY / name for name in ([data["include"]] if isinstance(data.get("include"), str)
                                                   else data.get("include", []))]
        tables = [data] + [tomllib.loads(path.read_text()) for path in included]
    except (tomllib.TOMLDecodeError, OSError) as error:
        raise RenameError(f"{config}: {error}") from None
    rows = {bench["name"]: [] for table in tables for bench in table.get("bench", [])}
    for table in tables:
        for spec in table.get("spec", []):
            bench = spec["figure"].split(".")[0]
            if bench in rows:
                rows[bench].append(spec["name"])
    return rows


def unmeasured(values, rows):
    """The benches none of whose rows has a figure in values."""
    found = {row for row, _ in values}
    return sorted(bench for bench, names in rows.items() if not found & set(names))


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dogstim.renamed",
                                     description="Write the channel's schematic with every device renamed, "
                                                 "or compare the rows of two runs.")
    parser.add_argument("--out", type=Path, help="the renamed netlist to write")
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--keep-names", action="store_true",
                        help="write the schematic with its includes in place and its devices' own names")
    parser.add_argument("--compare", type=Path, nargs=2, metavar=("SCHEMATIC_CSV", "RENAMED_CSV"),
                        help="the spec/values.csv of a run on the schematic and of one on the renamed copy")
    parser.add_argument("--config", type=Path, default=REPOSITORY / "signoff" / "stim_channel.toml",
                        help="the configuration whose every bench must give a figure in both runs")
    args = parser.parse_args(argv)
    if (args.out is None) == (args.compare is None):
        parser.error("give either --out or --compare")
    try:
        if args.compare:
            reference, renamed = (read_values(path) for path in args.compare)
            rows = bench_rows(args.config)
            problems = differences(reference, renamed)
            for label, values in (("schematic's", reference), ("renamed", renamed)):
                problems += [f"{bench}: no figure in the {label} run" for bench in unmeasured(values, rows)]
            for line in problems:
                print(f"renamed: {line}")
            verdict = "differ" if problems else "agree"
            print(f"{len(reference)} figures of the schematic and {len(renamed)} of the renamed copy {verdict}")
            return 1 if problems else 0
        text = inlined(args.schematic)
        if not args.keep_names:
            text, count = renamed_devices(text)
    except RenameError as error:
        print(f"renamed: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    if args.keep_names:
        args.out.write_text(f"* {args.schematic.name} with its includes in place, written by dogstim/renamed.py\n"
                            + text)
        print(f"wrote {args.out}")
        return 0
    args.out.write_text(f"* {args.schematic.name} with its devices renamed, written by dogstim/renamed.py\n" + text)
    print(f"renamed {count} devices into {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
