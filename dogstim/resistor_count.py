import argparse
import re
import sys
from collections import Counter
from pathlib import Path

# NODE NAMES
# signoff names a net's pieces NET__labelNxtM or NET__a_X_YnM, and Magic's own suffix is NET.nM or
# NET.tM. Any other node, a port or an internal name such as a_123_45#, is a net of its own.
# In a cell with no P+ tap, signoff ties Magic's untied_substrate node to ground through 1 mOhm (and
# 1e15 Ohm), so the ground node 0 counts as part of that net.

SUBSTRATE = "untied_substrate"
ALIASES = {"0": SUBSTRATE}
PIECE = re.compile(r"^(?P<net>.+?)__")
MAGIC_PIECE = re.compile(r"^(?P<net>.+)\.[nt]\d+$")
VALUE = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpf])?(ohms?)?$", re.IGNORECASE)
PARAMETER = re.compile(r"^\w+=\S+$")


class CountError(ValueError):
    """A netlist that cannot be counted, which fails the count."""


def net_of(node):
    for pattern in (PIECE, MAGIC_PIECE):
        match = pattern.match(node)
        if match:
            return match.group("net")
    return ALIASES.get(node, node)


def statements(lines):
    """SPICE statements with continuation lines joined, each with the number of its first line."""
    statement, first = None, 0
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if text.startswith("+") and statement is not None:
            statement += " " + text[1:]
            continue
        if statement is not None:
            yield first, statement
        statement, first = text, number
    if statement is not None:
        yield first, statement


def count_resistors(path):
    """Resistors a net in one Magic RC netlist, or CountError naming the file and line."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise CountError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CountError(f"{path}: cannot read it ({error})") from None

    counts = Counter()
    subcircuits = 0
    for number, statement in statements(lines):
        fields = statement.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            subcircuits += 1
            continue
        if fields[0][0] not in "Rr":
            continue
        if len(fields) < 4 or not VALUE.match(fields[3]) or not all(PARAMETER.match(field) for field in fields[4:]):
            raise CountError(f"{path} line {number}: cannot parse the resistor line {statement!r}")
        nets = net_of(fields[1]), net_of(fields[2])
        if nets[0] != nets[1]:
            raise CountError(f"{path} line {number}: resistor {fields[0]} joins net {nets[0]} ({fields[1]}) "
                             f"to net {nets[1]} ({fields[2]})")
        counts[nets[0]] += 1

    if not subcircuits:
        raise CountError(f"{path} line {len(lines)}: no .subckt in the file")
    return counts


def table(path, counts):
    rows = sorted(counts.items(), key=lambda item: (-item[1], item[0])) + [("total", sum(counts.values()))]
    width = max(len("net"), *(len(net) for net, _ in rows))
    lines = [str(path), f"{'net':<{width}}  resistors"]
    lines += [f"{net:<{width}}  {count:>9d}" for net, count in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dogstim.resistor_count",
                                     description="Resistors a net in Magic RC netlists, one table a file.")
    parser.add_argument("files", nargs="+", metavar="FILE")
    arguments = parser.parse_args(argv)

    tables = []
    for path in arguments.files:
        try:
            tables.append(table(path, count_resistors(path)))
        except CountError as error:
            print(f"resistor_count: {error}", file=sys.stderr)
            return 1
    print("\n\n".join(tables))
    return 0


if __name__ == "__main__":
    sys.exit(main())
