import re
from collections import Counter
from dataclasses import replace

import pytest

from dogstim.centroid_array import PATTERN, CentroidArray, centroid_array
from dogstim.device import UnitDevice
from dogstim.technology import RuleError
from geometry import device_mismatch, gate_sizes, netlist_sizes, read_flat

UNIT = UnitDevice("n", width=2.0, length=2.0, fingers=2, dummies=0)
ARRAY = CentroidArray(UNIT)


def build(**change):
    return centroid_array(replace(ARRAY, **change), "array")


def swapped(pattern, first, second):
    rows = [list(row) for row in pattern]
    (row_a, column_a), (row_b, column_b) = first, second
    rows[row_a][column_a], rows[row_b][column_b] = rows[row_b][column_b], rows[row_a][column_a]
    return tuple("".join(row) for row in rows)


# PATTERN ERRORS

@pytest.mark.parametrize("change, message", [
    ({"pattern": PATTERN[:-1]}, "odd by odd"),
    ({"pattern": tuple(row[:-1] for row in PATTERN)}, "odd by odd"),
    ({"pattern": PATTERN[:3] + ("4R0x",) + PATTERN[4:]}, "equal length"),
    ({"pattern": swapped(PATTERN, (0, 0), (0, 1))}, "point-symmetric twin"),
    ({"pattern": swapped(PATTERN, (3, 2), (2, 2))}, "centre slot"),
    ({"pattern": PATTERN[:3] + ("4R0xx",) + PATTERN[4:]}, "bit 4 has 15 units"),
    ({"pattern": PATTERN[:3] + ("4x0x4",) + PATTERN[4:]}, "one reference unit"),
    ({"pattern": PATTERN[:3] + ("4R0?4",) + PATTERN[4:]}, "unknown slot"),
    ({"weights": (1, 2, 4, 8, 8)}, "bit 4 has 16 units, its weight is 8"),
])
def test_bad_pattern_names_the_rule(change, message):
    with pytest.raises(RuleError) as caught:
        build(**change)
    assert caught.value.parameter == "pattern"
    assert caught.value.rule == "common centroid"
    assert message in str(caught.value)


@pytest.mark.parametrize("change, parameter, rule", [
    ({"unit": replace(UNIT, kind="p")}, "unit", "device"),
    ({"unit": replace(UNIT, dummies=1)}, "unit", "dummy ring"),
    ({"dummy_ring": 0}, "dummy_ring", "dummy ring"),
    ({"kit": "nokit"}, "kit", "kit"),
    ({"unit": replace(UNIT, length=0.45)}, "length", "poly.13"),
])
def test_bad_parameter_names_the_rule(change, parameter, rule):
    with pytest.raises(RuleError) as caught:
        build(**change)
    assert caught.value.parameter == parameter
    assert caught.value.rule == rule


# NETLIST

def test_every_unit_is_its_own_instance():
    generated = build()
    real = [item for item in generated.instances if not item.dummy]
    drains = Counter(item.drain for item in real)
    fingers = UNIT.fingers
    assert drains == {"D0": fingers, "D1": 2 * fingers, "D2": 4 * fingers, "D3": 8 * fingers,
                      "D4": 16 * fingers, "DREF": fingers}
    assert all(item.gate == "VBN" and item.source == "VSS" for item in real)
    assert len({item.name for item in generated.instances}) == len(generated.instances)
    for line in generated.spice().splitlines():
        assert not re.search(r"\b(m|nf)\s*=", line, re.IGNORECASE), line


def test_dummies_fill_the_ring_and_spare_slots():
    generated = build()
    rows, columns = len(PATTERN) + 2, len(PATTERN[0]) + 2
    spares = sum(row.count("x") for row in PATTERN)
    dummies = [item for item in generated.instances if item.dummy]
    assert len(dummies) == (rows * columns - len(PATTERN) * len(PATTERN[0]) + spares) * UNIT.fingers
    assert all((item.drain, item.gate, item.source) == ("VSS", "VSS", "VSS") for item in dummies)


def test_drawn_gates_match_netlist(tmp_path):
    generated = build()
    path = tmp_path / "array.gds"
    generated.layout.write(str(path))
    assert device_mismatch(gate_sizes(read_flat(path)), netlist_sizes(generated.spice())) == []


def test_every_port_is_labelled():
    generated = build()
    assert [pin.net for pin in generated.pins] == ["VBN", "D0", "D1", "D2", "D3", "D4", "DREF", "VSS"]
    assert generated.ports == [pin.net for pin in generated.pins]
