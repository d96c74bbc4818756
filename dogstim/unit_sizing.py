import math
import tomllib
from pathlib import Path

from dogstim.device import UnitDevice

PARAMETERS = Path(__file__).with_name("unit_sizing.toml")

# Keep wide pfet_g5v0d10v5 fingers out of this band of L, where the kit's model gives a large
# bulk current (doc/design_review.rst, row R1)
PFET_LENGTH_BAND = (1.5, 2.5)

NUMBER = "number"
WHOLE = "whole"
TEXT = "text"

SCHEMA = {
    "study": {
        "command": TEXT,
        "ngspice": TEXT,
    },
    "unit": {
        "kind": TEXT,
        "width": NUMBER,
        "length": NUMBER,
        "fingers": WHOLE,
        "area_um2": NUMBER,
        "gate_tt_v": NUMBER,
        "headroom_tt_v": NUMBER,
        "headroom_ss_cold_v": NUMBER,
        "headroom_ff_hot_v": NUMBER,
        "headroom_min_v": NUMBER,
        "sigma_u_pct": NUMBER,
        "pair_sigma_pct": NUMBER,
        "sigma_target_pct": NUMBER,
        "pairs": WHOLE,
        "seed": WHOLE,
    },
    "mirror": {
        "kind": TEXT,
        "width": NUMBER,
        "length": NUMBER,
        "fingers": WHOLE,
        "area_um2": NUMBER,
        "current_ua": NUMBER,
        "headroom_tt_v": NUMBER,
        "headroom_ss_cold_v": NUMBER,
        "headroom_ff_hot_v": NUMBER,
        "headroom_allotment_v": NUMBER,
        "headroom_min_v": NUMBER,
        "sigma_pct": NUMBER,
        "sigma_limit_pct": NUMBER,
        "pairs": WHOLE,
        "seed": WHOLE,
    },
}

KINDS = {"unit": "n", "mirror": "p"}
MIRROR_HEADROOMS = ("headroom_tt_v", "headroom_ss_cold_v", "headroom_ff_hot_v")


class SizingFileError(ValueError):
    """A parameter file of the sizing study that is missing, garbled or incomplete."""


def in_pfet_band(length):
    low, high = PFET_LENGTH_BAND
    return low <= length <= high


def load(path=PARAMETERS):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingFileError(f"{path}: missing, run make sizing to write it") from None
    return load_text(text, path)


def load_text(text, path):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingFileError(f"{path}: garbled TOML ({error})") from None

    # SECTIONS AND KEYS
    for section, keys in SCHEMA.items():
        table = data.get(section)
        if not isinstance(table, dict):
            raise SizingFileError(f"{path}: no [{section}] table")
        for key, kind in keys.items():
            if key not in table:
                raise SizingFileError(f"{path}: [{section}] has no {key}")
            check_value(path, section, key, kind, table[key])
        extra = sorted(set(table) - set(keys))
        if extra:
            raise SizingFileError(f"{path}: [{section}] has unknown keys {', '.join(extra)}")
    extra = sorted(set(data) - set(SCHEMA))
    if extra:
        raise SizingFileError(f"{path}: unknown tables {', '.join(extra)}")

    # DEVICE VALUES
    for section, kind in KINDS.items():
        table = data[section]
        if table["kind"] != kind:
            raise SizingFileError(f"{path}: [{section}] kind is {table['kind']!r}, expected {kind!r}")
        for key in ("width", "length", "fingers"):
            if table[key] <= 0:
                raise SizingFileError(f"{path}: [{section}] {key} must be positive")
    if in_pfet_band(data["mirror"]["length"]):
        low, high = PFET_LENGTH_BAND
        raise SizingFileError(f"{path}: [mirror] length {data['mirror']['length']} um lies in the "
                              f"pfet band of {low} to {high} um (doc/design_review.rst, row R1)")

    # MIRROR HEADROOM
    mirror = data["mirror"]
    for key in MIRROR_HEADROOMS:
        if mirror[key] < mirror["headroom_min_v"]:
            raise SizingFileError(f"{path}: [mirror] {key} = {mirror[key]} is under headroom_min_v = "
                                  f"{mirror['headroom_min_v']}")
    return data


def check_value(path, section, key, kind, value):
    if kind == TEXT:
        good = isinstance(value, str) and value != ""
    elif kind == WHOLE:
        good = isinstance(value, int) and not isinstance(value, bool)
    else:
        good = (isinstance(value, (int, float)) and not isinstance(value, bool)
                and math.isfinite(value))
    if not good:
        raise SizingFileError(f"{path}: [{section}] {key} = {value!r} is not a valid {kind}")


def unit_source(path=PARAMETERS):
    """The DAC unit source as the sizing study simulated it, without dummy fingers."""
    unit = load(path)["unit"]
    return UnitDevice("n", float(unit["width"]), float(unit["length"]), unit["fingers"], dummies=0)


def mirror_device(path=PARAMETERS, dummies=1):
    """One side of the PMOS mirror. Dummy fingers carry no current, so the study left them out."""
    mirror = load(path)["mirror"]
    return UnitDevice("p", float(mirror["width"]), float(mirror["length"]), mirror["fingers"],
                      dummies=dummies)
