from dataclasses import dataclass, field, replace

import klayout.db as db

from dogstim import technology as tech
from dogstim.channel.block import PITCH, STRAP, Block, Part, group, on_track, via_array
from dogstim.device import METAL_STRIP, UnitDevice
from dogstim.layout import Pin

PORTS = ["CS", "MIN", "ELEC", "VCN", "VCN2", "SINK", "SINKB", "SRC", "SRCB", "VDDH", "VSS"]
FULL_SCALE = ["CS", "MIN", "ELEC"]
NET_ORDER = ["GSINK", "GSRC", "SINK", "SINKB", "SRC", "SRCB", "VCN", "VCN2", "VDDH", "VSS"]

# Keep the hvi of one group 0.7 um (hvi.2a) from the next, and the P+ rings as far from the N-well
# of the upper cascode's second ring as that ring keeps from its own first ring.
GROUP_GAP = 1000
PORT_STEP = 3


@dataclass(frozen=True)
class SinkStage:
    cascode: UnitDevice = UnitDevice("n", width=15.5, length=1.0, fingers=8, dummies=0)
    upper: UnitDevice = UnitDevice("n", width=15.5, length=1.0, fingers=4, dummies=0)
    switch: UnitDevice = UnitDevice("n", width=2.0, length=0.5, fingers=1, dummies=0)
    strap: int = STRAP


@dataclass
class Landing:
    """Where a full-scale strap meets a device bar, with the vias drawn there."""

    net: str
    box: db.Box
    vias: list = field(default_factory=list)


# DEVICES

def cascode_parts(params):
    # Turn MC's gate pad to the right, so that both cascode gates are reached through the gap
    return [
        Part("MC", replace(params.cascode, gate_side="right"), "MIN", "GSRC", "CS"),
        Part("SC", params.cascode, "SK", "GSINK", "CS"),
    ]


def switch_parts(params):
    return [
        Part("GK1", params.switch, "GSINK", "SINK", "VCN"),
        Part("GK0", params.switch, "GSINK", "SINKB", "VSS"),
        Part("GS1", params.switch, "GSRC", "SRC", "VCN"),
        Part("GS0", params.switch, "GSRC", "SRCB", "VSS"),
    ]


# STRAPS

def landing(draw, net, column_x, bar, width):
    """Vias between a device bar and a met2 strap, over the bar's full height."""
    box = db.Box(column_x - width // 2, bar.bottom, column_x + width // 2, bar.top)
    if box.left < bar.left or box.right > bar.right:
        raise tech.RuleError("strap", "device bar", f"the {net} landing at {box} overhangs its bar {bar}")
    return Landing(net, box, via_array(draw, box))


def centred_column(low, high):
    return round((low + high) / 2 / PITCH) * PITCH


def pin_box(column_x, edge, width, below=False):
    """A square pin of the strap width on the nearest grid node wholly above, or below, an edge."""
    half = width // 2
    if below:
        y = (edge - half) // PITCH * PITCH
    else:
        y = on_track(edge + half)
    return db.Box(column_x - half, y - half, column_x + half, y + half)


# BLOCK

def sink_stage(params, name):
    """The sink cascode under the upper sink cascode, the mirror-input cascode beside it, and the gate
    switches of both cascodes."""
    if params.strap < STRAP:
        raise tech.RuleError("strap", "strap width",
                             f"a full-scale strap of {params.strap} nm is under {STRAP} nm")
    width = params.strap
    block = Block(name, PORTS)
    layout = block.layout
    cascodes = group(layout, f"{name}_cascodes", cascode_parts(params))
    upper = group(layout, f"{name}_upper", [Part("UC", params.upper, "ELEC", "VCN2", "SK")], second=True)
    switches = group(layout, f"{name}_switches", switch_parts(params))

    # PLACEMENT
    # UC sits over SC so that SK runs straight up, and the switches take the room beside UC.
    lower = block.add(cascodes, 0, 0)
    switch_box = switches.bbox()
    switch_x = on_track(lower.left - switch_box.left)
    switch_y = on_track(lower.top + GROUP_GAP - switch_box.bottom)
    left = block.add(switches, switch_x, switch_y)
    upper_box = upper.bbox()
    upper_x = on_track(left.right + GROUP_GAP - upper_box.left)
    upper_y = on_track(lower.top + GROUP_GAP - upper_box.bottom)
    block.add(upper, upper_x, upper_y)
    landings = []

    # CS BETWEEN THE CASCODES
    mirror_source = cascodes.pin("MC", "S")
    sink_source = cascodes.pin("SC", "S")
    column = centred_column(mirror_source.right, sink_source.left)
    block.draw.rect("met1", mirror_source.right - METAL_STRIP, mirror_source.bottom,
                    sink_source.left + METAL_STRIP, mirror_source.bottom + width)
    box = db.Box(column - width // 2, mirror_source.bottom, column + width // 2, mirror_source.bottom + width)
    landings.append(Landing("CS", box, via_array(block.draw, box)))
    pin = pin_box(column, lower.bottom, width, below=True)
    block.draw.rect("met2", box.left, pin.bottom, box.right, box.top)
    block.port_pins.append(Pin("CS", "met2", pin))

    # SK FROM SC TO UC
    sink_drain = cascodes.pin("SC", "D")
    upper_source = upper.pin("UC", "S").moved(upper_x, upper_y)
    column = centred_column(max(sink_drain.left, upper_source.left), min(sink_drain.right, upper_source.right))
    bottom = landing(block.draw, "SK", column, sink_drain, width)
    top = landing(block.draw, "SK", column, upper_source, width)
    block.draw.rect("met2", bottom.box.left, bottom.box.bottom, top.box.right, top.box.top)
    landings.extend([bottom, top])

    # MIN UP FROM MC
    mirror_drain = cascodes.pin("MC", "D")
    column = on_track(mirror_drain.left + width // 2)
    start = landing(block.draw, "MIN", column, mirror_drain, width)
    pin = pin_box(column, lower.top, width)
    block.draw.rect("met2", start.box.left, start.box.bottom, start.box.right, pin.top)
    block.port_pins.append(Pin("MIN", "met2", pin))
    landings.append(start)

    # ELEC UP FROM UC
    upper_drain = upper.pin("UC", "D").moved(upper_x, upper_y)
    column = centred_column(upper_drain.left, upper_drain.right)
    start = landing(block.draw, "ELEC", column, upper_drain, width)
    pin = pin_box(column, upper_y + upper_box.top, width)
    block.draw.rect("met2", start.box.left, start.box.bottom, start.box.right, pin.top)
    block.port_pins.append(Pin("ELEC", "met2", pin))
    landings.append(start)

    # ROUTED PORTS
    row = (left.top + GROUP_GAP) // PITCH + 1
    first = on_track(left.left) // PITCH + 1
    routed = [net for net in PORTS if net not in FULL_SCALE]
    for index, net in enumerate(routed):
        block.port(net, first + PORT_STEP * index, row)
    block.route(NET_ORDER)
    generated = block.generated()
    generated.landings = landings
    return generated
