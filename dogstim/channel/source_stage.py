from dataclasses import dataclass, replace

import klayout.db as db

from dogstim import technology as tech
from dogstim.channel.block import Block, Part, Placed, PITCH, STRAP, group, on_track, via_array
from dogstim.device import UnitDevice
from dogstim.guard_ring import SECOND_RING_GAP
from dogstim.layout import Pin, layer_region

PORTS = ["MIN", "ELEC", "VCP", "VCN", "SRC", "SRCB", "VDDH", "VSS"]
NET_ORDER = ["VCP", "GCASC", "SRC", "SRCB", "VCN", "VSS", "VDDH"]

# The mirror's nets in the block. X1 and X2 stay internal under their own names.
MIRROR_NETS = {"IN": "MIN", "OUT": "PO", "CASC": "VCP", "CASCOUT": "GCASC", "VDDH": "VDDH"}
MIRROR_PREFIX = "MIRROR_"

# IN and OUT carry the full-scale current, so the cell code draws them and the router never sees them
ROUTED_MIRROR_PINS = ("CASC", "CASCOUT", "VDDH")

# SPACINGS
# The gate switches' N+ ring stands off the mirror's by this much, so that the two nsdm edges keep
# nsd.2. A bridge of N-well and hvi then joins the two wells into one.

IMPLANT_SPACE = tech.Rule(380, "nsd.2")
RING_GAP = 2 * tech.IMPLANT_ENCLOSE_DIFF + IMPLANT_SPACE

# The upper cascode's island, whose outline is the hvi over its P+ ring, stands this far from the
# mirror's well. That clears hvi.5, keeps its P+ tap 0.76 um from the mirror's N+ tap (diff/tap.20)
# and keeps the two wells 2 um apart (nwell.8).

ISLAND_GAP = 1000
HVI_SPACE = tech.Rule(700, "hvi.5")
MV_DIFF_TO_PTAP = tech.Rule(760, "diff/tap.20")
HV_NWELL_SPACE = tech.Rule(2000, "nwell.8")

assert ISLAND_GAP >= HVI_SPACE
assert ISLAND_GAP + tech.NWELL_ENCLOSE_NTAP + tech.HVI_ENCLOSE >= MV_DIFF_TO_PTAP
assert ISLAND_GAP + tech.HVI_ENCLOSE + tech.TAP_WIDTH + SECOND_RING_GAP >= HV_NWELL_SPACE

# Keep the landing on the IN join this short, so that it clears the mirror's metal above and below
IN_LANDING = 500

# Columns between the small ports of one row
PORT_STEP = 3


@dataclass(frozen=True)
class SourceStage:
    upper: UnitDevice = UnitDevice("p", width=12.5, length=1.0, fingers=8, dummies=0, gate_side="right")
    switch: UnitDevice = UnitDevice("p", width=2.0, length=0.5, fingers=1, dummies=0)
    strap: float = 1.0


def source_stage(params, mirror, name):
    """prim_mirror_p with its cascode gate switches in one N-well, and the upper PMOS cascode to ELEC in
    an island of its own. The mirror comes built, so that it is the primitive as signed off."""
    strap = tech.to_nm(params.strap, "strap")
    if strap < STRAP:
        raise tech.RuleError("strap", "via rating",
                             f"a full-scale strap of {params.strap} um is under {STRAP / 1000} um")
    block = Block(name, PORTS)
    layout = block.layout
    core = adopted_mirror(layout, mirror)
    switches = group(layout, f"{name}_switches", [Part("GC1", params.switch, "GCASC", "SRCB", "VCP"),
                                                  Part("GC0", params.switch, "GCASC", "SRC", "VDDH")])
    upper = group(layout, f"{name}_upper", [Part("UP", params.upper, "ELEC", "VCN", "PO")], second=True)

    # PLACEMENT
    mirror_box = core.bbox()
    switch_box = switches.bbox()
    upper_box = upper.bbox()
    left = block.add(switches, -(switch_box.left // PITCH) * PITCH,
                     on_track(mirror_box.bottom - switch_box.bottom))
    mirror_x = on_track(left.right - mirror_box.left - 2 * tech.NWELL_ENCLOSE_NTAP + RING_GAP)
    middle = block.add(core, mirror_x, 0)
    right = block.add(upper, on_track(middle.right + ISLAND_GAP - upper_box.left),
                      on_track(middle.bottom - upper_box.bottom))
    origin = {"mirror": (mirror_x, 0), "upper": (right.left - upper_box.left, right.bottom - upper_box.bottom)}

    # WELL BRIDGE
    draw = block.draw
    bridge = db.Box(left.right - tech.NWELL_ENCLOSE_NTAP, max(left.bottom, middle.bottom),
                    middle.left + tech.NWELL_ENCLOSE_NTAP, min(left.top, middle.top))
    draw.box("nwell", bridge)
    draw.box("hvi", bridge)

    # FULL-SCALE PINS AND STRAPS
    half = strap // 2
    row = (min(left.bottom, middle.bottom, right.bottom) - half) // PITCH
    landings = []

    def land(net, box):
        cuts = via_array(draw, box)
        landings.append((net, box))
        return cuts

    def mirror_pin(net):
        return mirror.pin(net).box.moved(*origin["mirror"])

    def upper_pin(terminal):
        return upper.pin("UP", terminal).moved(*origin["upper"])

    # MIN
    # Centre the landing on the IN riser's via. One of its vias must fall on that one exactly, since
    # two cuts that overlap in part merge into a shape that breaks via.1a.
    riser_box = riser_via(mirror).moved(*origin["mirror"])
    riser = riser_box.center()
    min_pin = full_scale_port(block, "MIN", round(riser.x / PITCH), row, strap)
    landing = db.Box(riser.x - half, riser.y - IN_LANDING // 2, riser.x + half, riser.y + IN_LANDING // 2)
    if riser_box not in land("MIN", landing):
        raise tech.RuleError("strap", "via.1a", f"the MIN landing's vias straddle the IN riser's via at {riser}")
    draw.rect("met2", riser.x - half, min_pin.center().y, riser.x + half, landing.top)

    # VDDH
    # Land on the ring's bottom side below the mirror's rail join, where its sources draw the current.
    rail = mirror_pin("VDDH")
    vddh_column = -(-(max(riser.x + half, min_pin.right) + tech.MET2_SPACE + half) // PITCH)
    vddh_pin = full_scale_port(block, "VDDH", vddh_column, row, strap)
    land("VDDH", db.Box(vddh_pin.left, vddh_pin.top, vddh_pin.right, rail.top))

    # PO
    out_bar = mirror_pin("OUT")
    source_bar = upper_pin("S")
    out_landing = db.Box(out_bar.right - strap, out_bar.bottom, out_bar.right, out_bar.top)
    source_landing = db.Box(source_bar.left, source_bar.bottom, source_bar.left + strap, source_bar.top)
    land("PO", out_landing)
    land("PO", source_landing)
    out_y = out_landing.center().y
    draw.rect("met2", out_landing.left, out_y - half, source_landing.right, out_y + half)
    draw.rect("met2", source_landing.left, source_landing.bottom, source_landing.right, out_y + half)

    # ELEC
    drain_bar = upper_pin("D")
    drain_landing = db.Box(drain_bar.right - strap, drain_bar.bottom, drain_bar.right, drain_bar.top)
    land("ELEC", drain_landing)
    elec_y = drain_landing.center().y
    elec_pin = full_scale_port(block, "ELEC", -(-(right.right + half) // PITCH), round(elec_y / PITCH), strap)
    draw.rect("met2", drain_landing.left, elec_y - half, elec_pin.center().x, elec_y + half)

    # ROUTED PORTS
    first = -(-left.left // PITCH) + 1
    for step, net in enumerate(["SRC", "SRCB", "VCP"]):
        block.port(net, first + PORT_STEP * step, row)
    first = -(-right.left // PITCH) + 1
    for step, net in enumerate(["VCN", "VSS"]):
        block.port(net, first + PORT_STEP * step, row)
    block.route(NET_ORDER)

    generated = block.generated()
    generated.landings = landings
    return generated


def adopted_mirror(layout, mirror):
    """The built mirror copied into the block's layout, its nets renamed and its devices prefixed."""
    cell = layout.create_cell(mirror.name)
    cell.copy_tree(mirror.cell)
    pins = [Pin(MIRROR_NETS[pin.net], pin.layer, pin.box) for pin in mirror.pins if pin.net in ROUTED_MIRROR_PINS]

    def renamed(net):
        return MIRROR_NETS.get(net, net)

    instances = [replace(item, name=MIRROR_PREFIX + item.name, drain=renamed(item.drain), gate=renamed(item.gate),
                         source=renamed(item.source), bulk=renamed(item.bulk)) for item in mirror.instances]
    return Placed(mirror.name, cell, pins, instances)


def riser_via(mirror):
    """The via that brings the input cascode's drain down onto the IN join."""
    found = layer_region(mirror, "via").interacting(db.Region(mirror.pin("IN").box))
    if found.count() != 1:
        raise tech.RuleError("mirror", "layout", f"the IN join holds {found.count()} vias, expected the riser's one")
    return found.bbox()


def full_scale_port(block, net, column, row, size):
    """A port whose pin is a square of the strap width on a grid node, left to the cell code to wire."""
    x, y = column * PITCH, row * PITCH
    box = block.draw.rect("met2", x - size // 2, y - size // 2, x + size // 2, y + size // 2)
    block.port_pins.append(Pin(net, "met2", box))
    return box
