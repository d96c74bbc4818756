import re
from collections import defaultdict

import klayout.db as db
import pytest

from dogstim import technology as tech
from dogstim.channel.block import PITCH, STRAP, STRAP_VIAS, strap_landing, via_array
from dogstim.channel.sink_stage import SinkStage, sink_stage
from dogstim.layout import Drawing, new_layout
from dogstim.technology import RuleError

SUBCIRCUIT = ".subckt stim_sink_stage CS MIN ELEC VCN VCN2 SINK SINKB SRC SRCB VDDH VSS"

# Total W and L in um, and D G S, of each schematic device
SCHEMATIC = {
    "SC": (124.0, 1.0, ("SK", "GSINK", "CS")),
    "UC": (62.0, 1.0, ("ELEC", "VCN2", "SK")),
    "MC": (124.0, 1.0, ("MIN", "GSRC", "CS")),
    "GK1": (2.0, 0.5, ("GSINK", "SINK", "VCN")),
    "GK0": (2.0, 0.5, ("GSINK", "SINKB", "VSS")),
    "GS1": (2.0, 0.5, ("GSRC", "SRC", "VCN")),
    "GS0": (2.0, 0.5, ("GSRC", "SRCB", "VSS")),
}
DEVICE_LINE = re.compile(r"^X(\w+?)_\w+ (\S+) (\S+) (\S+) (\S+) \S+ w=(\S+) l=(\S+)$")


@pytest.fixture(scope="module")
def stage():
    return sink_stage(SinkStage(), "stim_sink_stage")


def vias_in(generated, box):
    index = generated.layout.find_layer(*tech.LAYERS["via"])
    vias = db.Region(generated.cell.begin_shapes_rec(index))
    return vias.inside(db.Region(box)).count()


def test_subcircuit_ports_in_order(stage):
    assert stage.spice().splitlines()[0] == SUBCIRCUIT


def test_devices_total_width_length_and_nets(stage):
    widths = defaultdict(float)
    for line in stage.spice().splitlines()[1:-1]:
        found = DEVICE_LINE.match(line)
        assert found, line
        device, drain, gate, source, bulk, width, length = found.groups()
        total, expected_length, nets = SCHEMATIC[device]
        assert (drain, gate, source, bulk) == (*nets, "VSS")
        assert float(length) == expected_length
        widths[device] += float(width)
    assert dict(widths) == pytest.approx({device: spec[0] for device, spec in SCHEMATIC.items()})


def test_every_full_scale_landing_holds_two_vias(stage):
    nets = {landing.net for landing in stage.landings}
    assert nets == {"CS", "SK", "MIN", "ELEC"}
    for landing in stage.landings:
        assert landing.box.width() >= STRAP
        assert len(landing.vias) >= STRAP_VIAS
        assert vias_in(stage, landing.box) == len(landing.vias)


def test_full_scale_pins_are_strap_wide_on_grid_nodes(stage):
    pins = {pin.net: pin for pin in stage.pins if pin.net in ("CS", "MIN", "ELEC")}
    assert set(pins) == {"CS", "MIN", "ELEC"}
    for pin in pins.values():
        centre = pin.box.center()
        assert pin.box.width() >= STRAP and pin.box.height() >= STRAP
        assert centre.x % PITCH == 0 and centre.y % PITCH == 0


def test_narrow_strap_is_refused():
    with pytest.raises(RuleError) as caught:
        sink_stage(SinkStage(strap=STRAP // 2), "narrow")
    assert caught.value.parameter == "strap"


def test_landing_too_narrow_for_two_vias_raises():
    layout = new_layout()
    draw = Drawing(layout, layout.create_cell("landing"))
    with pytest.raises(RuleError) as caught:
        via_array(draw, strap_landing(0, 0, width=STRAP // 2))
    assert caught.value.rule == "via rating"
