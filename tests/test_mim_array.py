from collections import Counter
from dataclasses import replace

import klayout.db as db
import pytest

from dogstim import technology as tech
from dogstim.layout import layer_region
from dogstim.mim_array import PATTERN, MimArray, mim_array
from dogstim.technology import RuleError

ARRAY = MimArray()


def build(**change):
    return mim_array(replace(ARRAY, **change), "array")


def swapped(pattern, first, second):
    rows = [list(row) for row in pattern]
    (row_a, column_a), (row_b, column_b) = first, second
    rows[row_a][column_a], rows[row_b][column_b] = rows[row_b][column_b], rows[row_a][column_a]
    return tuple("".join(row) for row in rows)


def assert_names(error, parameter, rule):
    assert error.parameter == parameter
    assert error.rule == rule
    assert str(error).startswith(f"{parameter}:")
    assert f"(rule {rule})" in str(error)


@pytest.fixture(scope="module")
def generated():
    return build()


# PARAMETER ERRORS

@pytest.mark.parametrize("change, parameter, rule, message", [
    ({"width": 0.995}, "width", "capm.1", "under the 1 um capm minimum"),
    ({"length": 0.5}, "length", "capm.1", "under the 1 um capm minimum"),
    ({"width": 4.002}, "width", "x.1b", "off the 5 nm grid"),
    ({"length": 3.9975}, "length", "x.1b", "off the 5 nm grid"),
    ({"kit": "nokit"}, "kit", "kit", "unknown kit 'nokit'"),
    ({"weights": (1, 1, 2, 4, 8, 16, 31)}, "weights", "bit map", "add up to 63 units, the pattern places 64"),
    ({"weights": (1, 1, 2, 4, 8, 16, 32, 1)}, "weights", "bit map", "add up to 65 units, the pattern places 64"),
    ({"weights": (1, 1, 2, 4, 8, 32, 16)}, "pattern", "bit map", "bit 5 has 16 units, its weight is 32"),
    ({"pattern": swapped(PATTERN, (0, 0), (0, 1))}, "pattern", "common centroid", "point-symmetric twin"),
    ({"pattern": swapped(PATTERN, (3, 4), (0, 1))}, "pattern", "common centroid",
     "bit 0 of one unit at column 1, row 0 is not in a slot next to the centre"),
    ({"pattern": PATTERN[:3] + ("5656063x",) + PATTERN[4:]}, "pattern", "common centroid", "unknown slot 'x'"),
    ({"pattern": PATTERN[:3] + ("5656063",) + PATTERN[4:]}, "pattern", "common centroid", "equal length"),
    ({"pattern": PATTERN[:-1]}, "pattern", "routing channel", "the core has 7 rows"),
    ({"dummy_ring": 0}, "dummy_ring", "dummy ring", "one ring of dummy units"),
])
def test_bad_parameter_names_the_parameter_and_rule(change, parameter, rule, message):
    with pytest.raises(RuleError) as caught:
        build(**change)
    assert_names(caught.value, parameter, rule)
    assert message in str(caught.value)


def test_smallest_legal_unit_builds():
    built = build(width=1.0, length=1.0)
    assert len(built.instances) == 100


# VIEWS

def test_ports_put_the_top_plate_first(generated):
    assert generated.ports == ["TOP", "B0", "B1", "B2", "B3", "B4", "B5", "B6", "VSS"]
    assert generated.spice().splitlines()[0] == ".subckt array TOP B0 B1 B2 B3 B4 B5 B6 VSS"


def test_one_instance_for_each_unit_and_none_multiplied(generated):
    text = generated.spice()
    assert " m=" not in text and " mf=" not in text
    counts = Counter(device.bottom for device in generated.instances if device.top == "TOP")
    assert counts == {f"B{bit}": weight for bit, weight in enumerate(ARRAY.weights)}
    dummies = [device for device in generated.instances if device.top == "VSS"]
    assert len(dummies) == 10 * 10 - 64
    assert all(device.bottom == "VSS" for device in dummies)


def test_every_capm_is_a_unit_of_the_drawn_size(generated):
    capm = layer_region(generated, "capm")
    boxes = [polygon.bbox() for polygon in capm.each()]
    assert len(boxes) == len(generated.instances) == 100
    assert {(box.width(), box.height()) for box in boxes} == {(4000, 4000)}
    assert {(device.width_um, device.length_um) for device in generated.instances} == {(4.0, 4.0)}


def test_pins_sit_on_their_layers(generated):
    layers = {pin.net: pin.layer for pin in generated.pins}
    assert layers == {"TOP": "met4", "VSS": "met4", **{f"B{bit}": "met3" for bit in range(7)}}


def test_met3_keeps_the_magic_capm_distance_from_every_unit_but_its_own(generated):
    # Bottom-plate met3 outside a unit's own plate must stand capm.11 away from its capm
    met3 = layer_region(generated, "met3")
    for polygon in layer_region(generated, "capm").each():
        own = db.Region(polygon.bbox().enlarged(tech.MET3_ENCLOSE_CAPM, tech.MET3_ENCLOSE_CAPM))
        plate = met3.interacting(own)
        others = met3 - plate
        near = others & db.Region(polygon.bbox().enlarged(tech.CAPM_TO_MET3 - 1, tech.CAPM_TO_MET3 - 1))
        assert near.is_empty(), f"met3 within capm.11 of the unit at {polygon.bbox().center()}"
