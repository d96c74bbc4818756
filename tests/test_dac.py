import re
from collections import defaultdict
from dataclasses import replace

import klayout.db as db
import pytest

from dogstim.channel.block import via_array
from dogstim.channel.dac import Dac, bar_landing, steering_parts
from dogstim.layout import Drawing, new_layout
from dogstim.technology import RuleError
from geometry import MET1, device_mismatch, gate_sizes, netlist_sizes, read_flat, region

MET2 = (69, 20)
VIA = (68, 44)
LABELS = {"met1": (68, 5), "met2": (69, 5)}

PORTS = "VBN DREF VCN S0 S0B S1 S1B S2 S2B S3 S3B S4 S4B CS VDDH VSS".split()
DEVICE = re.compile(r"^X(STON_\d|STOF_\d|DC)_M\d+ (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$")
NFET = "sky130_fd_pr__nfet_g5v0d10v5"


@pytest.fixture(scope="module")
def built(written_cell):
    generated, path = written_cell("stim_dac")
    return generated, read_flat(path)


def devices(spice):
    found = defaultdict(list)
    for line in spice.splitlines():
        match = DEVICE.match(line)
        if match:
            name, *nets, model, width, length = match.groups()
            found[name].append((tuple(nets), model, float(width), float(length)))
    return found


# SUBCIRCUIT

def test_subcircuit_ports_in_order(built):
    generated, _ = built
    assert generated.spice().splitlines()[0].split() == [".subckt", "stim_dac"] + PORTS


@pytest.mark.parametrize("bit", range(5))
def test_steering_pair_scales_with_the_bit(built, bit):
    found = devices(built[0].spice())
    for name, nets in ((f"STON_{bit}", ("CS", f"S{bit}", f"D{bit}", "VSS")),
                       (f"STOF_{bit}", ("DUMP", f"S{bit}B", f"D{bit}", "VSS"))):
        fingers = found[name]
        assert len(fingers) == max(1, 2 ** bit // 4)
        assert {finger[:2] for finger in fingers} == {(nets, NFET)}
        assert sum(finger[2] for finger in fingers) == 2 ** bit
        assert {finger[3] for finger in fingers} == {0.5}


def test_dump_cascode(built):
    fingers = devices(built[0].spice())["DC"]
    assert {finger[:2] for finger in fingers} == {(("VDDH", "VCN", "DUMP", "VSS"), NFET)}
    assert sum(finger[2] for finger in fingers) == pytest.approx(124.0)
    assert {finger[3] for finger in fingers} == {1.0}


def test_array_devices_are_the_arrays_own(built, written_cell):
    array, _ = written_cell("prim_cc_array")
    copied = [item for item in built[0].instances if item.name.startswith("ARRAY_")]
    assert [item.line() for item in copied] == [item.line().replace("X", "XARRAY_", 1) for item in array.instances]


def test_drawn_gates_match_the_netlist(built):
    generated, layout = built
    assert device_mismatch(gate_sizes(layout), netlist_sizes(generated.spice())) == []


# FULL-SCALE LANDINGS
# A landing is a place where a net's met1 and met2 overlap. The net is traced on met1, via1 and met2
# from a seed, so a landing that the generator forgot to list is counted too.

def net_metal(layout, seed):
    vias = region(layout, VIA)
    metals = {"met1": region(layout, MET1), "met2": region(layout, MET2)}
    net = {layer: shapes.interacting(seed) for layer, shapes in metals.items()}
    while True:
        cuts = vias.interacting(net["met1"]) + vias.interacting(net["met2"])
        grown = {layer: shapes.interacting(net[layer] + cuts) for layer, shapes in metals.items()}
        if all(grown[layer].count() == net[layer].count() for layer in metals):
            return net
        net = grown


def landing_cuts(layout, seed):
    """Each landing of the net holding the seed, with the number of via1 cuts inside it."""
    net = net_metal(layout, seed)
    vias = region(layout, VIA)
    return [(landing.bbox(), vias.inside(db.Region(landing)).count())
            for landing in (net["met1"] & net["met2"]).merged().each()]


def label_seed(layout, net):
    for layer in LABELS.values():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text() and shape.text.string == net:
                position = shape.text.trans.disp
                return db.Region(db.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
    raise KeyError(net)


def seeds(generated, layout):
    return {"CS": label_seed(layout, "CS"), "VDDH": label_seed(layout, "VDDH"),
            "DUMP": db.Region(generated.landings["DUMP"][0])}


@pytest.mark.parametrize("net, count", [("CS", 10), ("DUMP", 12), ("VDDH", 1)])
def test_every_full_scale_landing_holds_two_vias(built, net, count):
    generated, layout = built
    landings = landing_cuts(layout, seeds(generated, layout)[net])
    assert len(landings) == count
    assert [box for box, cuts in landings if cuts < 2] == []


def test_a_landing_left_with_one_via_is_found(built, written_cell, tmp_path):
    generated, path = written_cell("stim_dac")
    layout = read_flat(path)
    landing = generated.landings["CS"][0]
    shapes = layout.top_cell().shapes(layout.find_layer(*VIA))
    inside = [shape for shape in shapes.each() if landing.contains(shape.bbox().center())]
    assert len(inside) >= 2
    for shape in inside[1:]:
        shapes.erase(shape)
    thin = [box for box, cuts in landing_cuts(layout, label_seed(layout, "CS")) if cuts < 2]
    assert len(thin) == 1 and thin[0].overlaps(landing)


def test_a_landing_too_small_for_two_vias_raises():
    layout = new_layout()
    draw = Drawing(layout, layout.create_cell("narrow"))
    with pytest.raises(RuleError) as caught:
        via_array(draw, db.Box(0, 0, 500, 400))
    assert caught.value.rule == "via rating"


def test_a_short_bar_is_widened_to_the_strap():
    landing = bar_landing(db.Box(805, 2050, 1095, 2450))
    assert landing.width() == 1000 and landing.height() == 400
    layout = new_layout()
    assert len(via_array(Drawing(layout, layout.create_cell("bar")), landing)) >= 2


@pytest.mark.parametrize("widest, fingers", [(4.0, [1, 1, 1, 2, 4]), (1.0, [1, 2, 4, 8, 16])])
def test_steering_fingers_grow_before_their_count(widest, fingers):
    parts = steering_parts(replace(Dac(), widest_steering_finger=widest), "STON", "CS", "")
    assert [part.unit.fingers for part in parts] == fingers
    assert [part.unit.width * part.unit.fingers for part in parts] == [1, 2, 4, 8, 16]


def test_steering_finger_that_splits_no_bit_evenly_is_refused():
    with pytest.raises(RuleError):
        steering_parts(replace(Dac(), widest_steering_finger=3.0), "STON", "CS", "")
