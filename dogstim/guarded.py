import klayout.db as db

from dogstim import technology as tech
from dogstim.device import unit_device
from dogstim.guard_ring import GuardRing, draw_markers, draw_ring, inner_box
from dogstim.layout import Drawing, Generated, Pin, new_layout


def guarded_device(params, name, ring=None):
    """One unit device inside the closed guard ring of its type."""
    layout = new_layout()
    top = layout.create_cell(name)
    draw = Drawing(layout, top)
    device = unit_device(params, layout=layout)
    draw.place(device.cell)

    ring = ring or GuardRing("p" if params.kind == "n" else "n")
    if ring.kind == params.kind:
        raise tech.RuleError("ring", "guard ring", "an NMOS group takes a P+ ring and a PMOS group an N+ ring")
    outer = draw_ring(draw, ring, inner_box(device.bbox()))
    draw_markers(draw, ring, outer, ndiff=db.Region(device.diff) if params.kind == "n" else None)

    generated = Generated(name, layout, top, ["D", "G", "S", "B"])
    ring_metal = db.Box(outer.left, outer.bottom, outer.right, outer.bottom + round(ring.width * 1000))
    generated.pins = [device.pin("D"), device.pin("G"), device.pin("S"), Pin("B", "met1", ring_metal)]
    for pin in generated.pins:
        draw.port("met1", pin.net, pin.box)
    generated.instances = list(device.instances)
    return generated
