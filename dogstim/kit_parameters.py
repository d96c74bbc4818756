import os
import re
from pathlib import Path


class ModelError(ValueError):
    """A kit parameter that cannot be read: a missing file or name, or a garbled value."""


# NUMBERS

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


def spice_number(text):
    """A plain SPICE number with an optional scale suffix, or ValueError."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    mantissa, suffix = match.groups()
    return float(mantissa) * (SCALES[suffix.lower()] if suffix else 1.0)


# STATEMENTS
# The kit writes a value either as one ".param name = expression" statement, or as "name=value" pairs
# on the continuation lines of a bare ".param".

STATEMENT = re.compile(r"\.param\s+(\w+)\s*=\s*(.*)", re.IGNORECASE)
PAIR = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s=]+)")


def param_statements(text):
    """The .param statements of a SPICE file, continuation lines joined and comments removed."""
    statements = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return [statement for statement in statements if statement.lower().startswith(".param")]


def written_values(path, names, pairs):
    """Each name's one written expression in a kit file, or ModelError."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    written = {}
    for statement in param_statements(path.read_text()):
        if pairs:
            found = PAIR.findall(statement[len(".param"):])
        else:
            match = STATEMENT.fullmatch(statement)
            found = [match.groups()] if match else []
        for name, expression in found:
            written.setdefault(name.lower(), []).append(expression.strip())

    values = {}
    for name in names:
        expressions = written.get(name.lower(), [])
        if not expressions:
            raise ModelError(f"no value for {name} in {path}")
        if len(expressions) > 1:
            raise ModelError(f"{name} is set {len(expressions)} times in {path}")
        values[name] = expressions[0]
    return values


def plain_values(path, names):
    """Values written as plain numbers, such as the sheet resistances of the kit's rescap files."""
    values = {}
    for name, expression in written_values(path, names, pairs=True).items():
        try:
            values[name] = spice_number(expression)
        except ValueError:
            raise ModelError(f"cannot parse the value {expression!r} of {name} in {path}") from None
    return values


def kit_root(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise ModelError("PDK_ROOT is not set")
    kit = Path(root) / "sky130A"
    if not kit.is_dir():
        raise ModelError(f"{kit} is missing")
    return kit


# ROUTING RESISTANCES
# Sheet resistance of met1 and met2 in ohm a square, and the resistance of one via1 and one mcon cut,
# from the typical corner of the combined library that signoff simulates.

RESCAP_FILE = Path("libs.tech/combined/rescap/res_typical__cap_typical.spice")
ROUTING = {"met1": "rm1", "met2": "rm2", "via": "rcvia", "mcon": "rcl1"}


def routing_resistances(pdk_root=None):
    values = plain_values(kit_root(pdk_root) / RESCAP_FILE, list(ROUTING.values()))
    return {layer: values[name] for layer, name in ROUTING.items()}
