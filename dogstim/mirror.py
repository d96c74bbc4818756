from dataclasses import dataclass, replace

import klayout.db as db

from dogstim import technology as tech
from dogstim.device import UnitDevice, unit_device
from dogstim.guard_ring import GuardRing, draw_markers, draw_ring, inner_box
from dogstim.layout import Drawing, Generated, Instance, Pin, new_layout

# Room between the two device columns for the gate joins and the IN riser
GAP = 1200
LANDING = 320


@dataclass(frozen=True)
class CascodedMirror:
    kind: str
    mirror: UnitDevice
    cascode: UnitDevice
    ratio: int = 1
    split_cascode: bool = False
    kit: str = tech.KIT

    @property
    def rail(self):
        return "VSS" if self.kind == "n" else "VDDH"


def check(params):
    tech.kit_root(params.kit)
    tech.check_kind(params.kind)
    for role in ("mirror", "cascode"):
        device = getattr(params, role)
        if device.kind != params.kind:
            raise tech.RuleError(role, "device", f"the {role} device must be of kind {params.kind}")
    if not isinstance(params.ratio, int) or params.ratio < 1:
        raise tech.RuleError("ratio", "ratio", "the ratio is a whole number of output fingers per input finger")


def cascoded_mirror(params, name):
    """A low-voltage cascoded mirror, IN OUT CASC and the rail, inside its guard ring. With the cascode
    gates split, the output cascode's gate is the port CASCOUT, so that it can be switched."""
    check(params)
    layout = new_layout()
    top = layout.create_cell(name)
    draw = Drawing(layout, top)
    rail = params.rail

    # DEVICES
    # Input column on the left with its gate pads facing the gap, output column on the right.
    ratio = params.ratio
    mirror_in = unit_device(replace(params.mirror, gate_side="right"), layout=layout)
    mirror_out = unit_device(replace(params.mirror, gate_side="left",
                                     fingers=params.mirror.fingers * ratio), layout=layout)
    cascode_in = unit_device(replace(params.cascode, gate_side="right"), layout=layout)
    cascode_out = unit_device(replace(params.cascode, gate_side="left",
                                      fingers=params.cascode.fingers * ratio), layout=layout)

    left_edge = max(mirror_in.pin("G").box.right, cascode_in.pin("G").box.right)
    right_start = left_edge + GAP - min(mirror_out.pin("G").box.left, cascode_out.pin("G").box.left)
    rise = mirror_in.pin("D").box.top - cascode_in.pin("S").box.top
    rise_out = mirror_out.pin("D").box.top - cascode_out.pin("S").box.top
    if rise != rise_out:
        raise tech.RuleError("ratio", "layout", "input and output columns must stack at the same height")
    placed = {
        "M1": (mirror_in, 0, 0),
        "M2": (mirror_out, right_start, 0),
        "M3": (cascode_in, 0, rise),
        "M4": (cascode_out, right_start, rise),
    }
    for device, x, y in placed.values():
        draw.place(device.cell, x, y)

    def pin(role, net):
        device, x, y = placed[role]
        return device.pin_at(net, x, y)

    # CASCODE SOURCE LINKS
    # The mirror's drain bar and the cascode's source bar share one height but may not overlap.
    for lower, upper in (("M1", "M3"), ("M2", "M4")):
        drain, source = pin(lower, "D"), pin(upper, "S")
        draw.rect("met1", min(drain.left, source.left), drain.bottom,
                  max(drain.right, source.right), drain.top)

    # RAIL JOIN
    source_in, source_out = pin("M1", "S"), pin("M2", "S")
    draw.rect("met1", source_in.right, source_in.bottom, source_out.left, source_in.top)

    # IN JOIN
    gate_in, gate_out = pin("M1", "G"), pin("M2", "G")
    in_bar = draw.rect("met1", gate_in.left, gate_in.bottom, gate_out.right, gate_in.top)

    # CASC JOIN
    casc_in, casc_out = pin("M3", "G"), pin("M4", "G")
    if params.split_cascode:
        casc_bar = casc_in
    else:
        casc_bar = draw.rect("met1", casc_in.left, casc_in.bottom, casc_out.right, casc_in.top)

    # IN RISER
    # The input cascode's drain reaches the gate join through met2 in the middle of the gap.
    middle = left_edge + GAP // 2 // tech.GRID * tech.GRID
    half = LANDING // 2
    drain_in = pin("M3", "D")
    centre_low = (in_bar.bottom + in_bar.top) // 2 // tech.GRID * tech.GRID
    centre_high = (drain_in.bottom + drain_in.top) // 2 // tech.GRID * tech.GRID
    draw.via_stack(middle - half, centre_low - half, middle + half, centre_low + half)
    draw.via_stack(middle - half, centre_high - half, middle + half, centre_high + half)
    draw.rect("met2", middle - half, centre_low - half, middle + half, centre_high + half)
    draw.rect("met1", drain_in.right - 10, drain_in.bottom, middle + half, drain_in.top)

    # RING
    content = top.bbox()
    ring = GuardRing("p" if params.kind == "n" else "n")
    inner = inner_box(content)
    outer = draw_ring(draw, ring, inner)
    ndiff = None
    if params.kind == "n":
        ndiff = db.Region()
        for device, x, y in placed.values():
            ndiff.insert(device.diff.moved(x, y))
    draw_markers(draw, ring, outer, ndiff=ndiff)
    draw.rect("met1", middle - half, inner.bottom, middle + half, source_in.top)

    # PORTS
    ring_metal = db.Box(outer.left, outer.bottom, outer.right, inner.bottom)
    cascodes = ["CASC", "CASCOUT"] if params.split_cascode else ["CASC"]
    generated = Generated(name, layout, top, ["IN", "OUT"] + cascodes + [rail])
    generated.pins = [
        Pin("IN", "met1", in_bar),
        Pin("OUT", "met1", pin("M4", "D")),
        Pin("CASC", "met1", casc_bar),
        Pin(rail, "met1", ring_metal),
    ]
    if params.split_cascode:
        generated.pins.append(Pin("CASCOUT", "met1", casc_out))
    for item in generated.pins:
        draw.port("met1", item.net, port_box(item, middle, half))

    # NETLIST
    nets = {
        "M1": {"D": "X1", "G": "IN", "S": rail},
        "M2": {"D": "X2", "G": "IN", "S": rail},
        "M3": {"D": "IN", "G": "CASC", "S": "X1"},
        "M4": {"D": "OUT", "G": cascodes[-1], "S": "X2"},
    }
    for role, (device, _, _) in placed.items():
        for item in device.instances:
            net = nets[role]
            generated.instances.append(Instance(
                f"{role}_{item.name}", item.model, net[item.drain], net[item.gate], net[item.source],
                rail, item.width_um, item.length_um, dummy=item.dummy))
    return generated


def port_box(item, middle, half):
    """Label the joins beside the IN riser, so that a label never lands on a via."""
    box = item.box
    if item.net == "IN" or item.net == "CASC" and item.box.width() > 2 * LANDING:
        return db.Box(box.left, box.bottom, min(box.right, middle - half - 10), box.top)
    return box
