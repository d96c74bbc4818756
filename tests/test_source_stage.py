from collections import defaultdict

import klayout.db as db
import pytest

from geometry import device_mismatch, gate_sizes, netlist_sizes, read_flat, region
from dogstim.channel.block import via_array
from dogstim.channel.source_stage import SourceStage, source_stage
from dogstim.layout import Drawing, new_layout
from dogstim.technology import RuleError

VIA = (68, 44)

SUBCIRCUIT = ".subckt stim_source_stage MIN ELEC VCP VCN SRC SRCB VDDH VSS"

# Device: drain, gate, source, total W in um, L in um. None takes W and L from prim_mirror_p.
DEVICES = {
    "MIRROR_M1": ("X1", "MIN", "VDDH", None),
    "MIRROR_M2": ("X2", "MIN", "VDDH", None),
    "MIRROR_M3": ("MIN", "VCP", "X1", None),
    "MIRROR_M4": ("PO", "GCASC", "X2", None),
    "UP": ("ELEC", "VCN", "PO", (100.0, 1.0)),
    "GC1": ("GCASC", "SRCB", "VCP", (2.0, 0.5)),
    "GC0": ("GCASC", "SRC", "VDDH", (2.0, 0.5)),
}
FULL_SCALE = {"MIN": 1, "VDDH": 1, "PO": 2, "ELEC": 1}


def totals(instances, prefix=""):
    """Each schematic device's nets, total W and set of L over its real fingers."""
    found = defaultdict(lambda: {"nets": set(), "width": 0.0, "lengths": set(), "bulks": set()})
    for item in instances:
        if item.dummy:
            continue
        device = prefix + item.name.rsplit("_", 1)[0]
        entry = found[device]
        entry["nets"].add((item.drain, item.gate, item.source))
        entry["width"] += item.width_um
        entry["lengths"].add(item.length_um)
        entry["bulks"].add(item.bulk)
    return found


@pytest.fixture(scope="module")
def stage(written_cell):
    return written_cell("stim_source_stage")


def test_subcircuit_ports_in_order(stage):
    generated, _ = stage
    assert generated.spice().splitlines()[0] == SUBCIRCUIT


def test_devices_total_width_length_and_nets(stage, written_cell):
    generated, _ = stage
    mirror, _ = written_cell("prim_mirror_p")
    reference = totals(mirror.instances, prefix="MIRROR_")
    found = totals(generated.instances)

    assert set(found) == set(DEVICES)
    for device, (drain, gate, source, size) in DEVICES.items():
        width, length = size or (reference[device]["width"], reference[device]["lengths"].pop())
        assert found[device]["nets"] == {(drain, gate, source)}, device
        assert found[device]["width"] == pytest.approx(width), device
        assert found[device]["lengths"] == {length}, device
        assert found[device]["bulks"] == {"VDDH"}, device


def test_drawn_gates_match_netlist_devices(stage):
    generated, path = stage
    assert device_mismatch(gate_sizes(read_flat(path)), netlist_sizes(generated.spice())) == []


def test_every_full_scale_landing_holds_two_vias(stage):
    generated, path = stage
    vias = region(read_flat(path), VIA)
    counts = defaultdict(int)
    for net, box in generated.landings:
        counts[net] += 1
        assert box.width() >= 1000 or box.height() >= 1000, (net, box)
        assert (vias & db.Region(box)).count() >= 2, (net, box)
    assert counts == FULL_SCALE


def test_narrow_strap_is_refused():
    with pytest.raises(RuleError) as caught:
        source_stage(SourceStage(strap=0.5), None, "narrow")
    assert caught.value.parameter == "strap"


def test_landing_too_narrow_for_two_vias_raises():
    layout = new_layout()
    draw = Drawing(layout, layout.create_cell("landing"))
    with pytest.raises(RuleError) as caught:
        via_array(draw, db.Box(0, 0, 400, 400))
    assert caught.value.parameter == "strap"
