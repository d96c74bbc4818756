from dataclasses import replace

import klayout.db as db

from dogstim import technology as tech
from dogstim.device import unit_device
from dogstim.guard_ring import GuardRing, draw_markers, draw_ring, draw_second_ring, inner_box
from dogstim.layout import Drawing, Generated, Pin, new_layout


def guarded_device(params, name, ring=None, second=None, drain="D", layout=None, labelled=True):
    """One unit device inside the closed guard ring of its type, and inside a second ring if asked."""
    layout = layout or new_layout()
    top = layout.create_cell(name)
    draw = Drawing(layout, top)
    device = unit_device(params, layout=layout)
    draw.place(device.cell)

    ring = ring or GuardRing("p" if params.kind == "n" else "n")
    if ring.kind == params.kind:
        raise tech.RuleError("ring", "guard ring", "an NMOS group takes a P+ ring and a PMOS group an N+ ring")
    outer = draw_ring(draw, ring, inner_box(device.bbox()))
    draw_markers(draw, ring, outer, ndiff=db.Region(device.diff) if params.kind == "n" else None)

    # PORTS
    ports = [drain, "G", "S", "B"]
    pins = [Pin(drain, "met1", device.pin("D").box), device.pin("G"), device.pin("S"),
            Pin("B", "met1", bottom_side(outer, ring))]
    if second is not None:
        second_outer = draw_second_ring(draw, second, ring, outer)
        ports.append(second.net)
        pins.append(Pin(second.net, "met1", bottom_side(second_outer, second)))
    generated = Generated(name, layout, top, ports)
    generated.pins = pins
    if labelled:
        for pin in generated.pins:
            draw.port("met1", pin.net, pin.box)
    for item in device.instances:
        generated.instances.append(replace(item, drain=drain if item.drain == "D" else item.drain))
    return generated


def bottom_side(outer, ring):
    return db.Box(outer.left, outer.bottom, outer.right, outer.bottom + tech.to_nm(ring.width, "width"))
