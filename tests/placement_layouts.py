from dataclasses import dataclass, replace

import klayout.db as db

from dogstim import technology as tech
from dogstim.device import UnitDevice, unit_device
from dogstim.guard_ring import GuardRing, draw_markers, draw_ring, inner_box, sides
from dogstim.layout import Drawing, grown, new_layout

# A small unit whose real gates centre on its diffusion, so that a slot's gate centroid is the
# diffusion centre of the unit in it
UNIT = UnitDevice("n", width=1.0, length=0.5, fingers=2, dummies=1)

SLOT_SPACE = 1000
LANDING = 320
RISER_START = 200
RISER_PITCH = 500
TRACK_GAP = 1000
TRACK_PITCH = 700
GAP = 1000
METAL_CUT = 100
RING_WIDTH = tech.to_nm(GuardRing("p").width, "width")


@dataclass
class DrawnArray:
    layout: db.Layout
    top: db.Cell
    pitch: tuple
    unit_centre: tuple
    unit_diff: db.Box = None

    def slot(self, column, row):
        return (column * self.pitch[0] + self.unit_centre[0], row * self.pitch[1] + self.unit_centre[1])

    def slot_diff(self, column, row):
        return self.unit_diff.moved(column * self.pitch[0], row * self.pitch[1])


@dataclass
class DrawnDevice:
    layout: db.Layout
    top: db.Cell
    diff: db.Box
    rings: list
    stray: db.Box = None


def write(drawn, folder):
    path = folder / f"{drawn.top.name}.gds"
    drawn.layout.write(str(path))
    return path


# ARRAYS

def draw_array(pattern, move=None, name="array", slot_space=SLOT_SPACE):
    """Units after a map of drain nets, top row first and "." for a dummy, inside one P+ ring.

    Each unit's drain rises on met2 to a met1 track of its net above the array, which carries the
    net's label. move maps (column, row) to a shift in dbu of that unit alone. Its riser stays put and
    its drain landing stretches to the moved drain bar.
    """
    move = move or {}
    rows = [line.split() for line in reversed(pattern)]
    columns = len(rows[0])
    if any(len(row) != columns for row in rows):
        raise ValueError("every row of the pattern needs the same number of slots")

    layout = new_layout()
    top = layout.create_cell(name)
    draw = Drawing(layout, top)
    unit = unit_device(UNIT, layout=layout)
    outline = unit.bbox()
    if RISER_START + len(rows) * RISER_PITCH > outline.right:
        raise ValueError("too many rows for the risers to pass beside each other over a unit")
    pitch = (tech.snap_up(outline.width() + slot_space), tech.snap_up(outline.height() + slot_space))

    # UNITS
    diffusion = db.Region()
    for row in range(len(rows)):
        for column in range(columns):
            shift_x, shift_y = move.get((column, row), (0, 0))
            x, y = column * pitch[0] + shift_x, row * pitch[1] + shift_y
            draw.place(unit.cell, x, y)
            diffusion.insert(unit.diff.moved(x, y))

    # TRACKS
    nets = sorted({net for row in rows for net in row if net != "."})
    span_left = outline.left - TRACK_GAP
    span_right = (columns - 1) * pitch[0] + outline.right + TRACK_GAP
    track_base = (len(rows) - 1) * pitch[1] + outline.top + TRACK_GAP
    tracks = {}
    half = LANDING // 2
    for index, net in enumerate(nets):
        centre = track_base + index * TRACK_PITCH
        tracks[net] = centre
        draw.rect("met1", span_left, centre - half, span_right, centre + half)
        draw.label("met1", net, span_left + half, centre)

    # RISERS
    for row, line in enumerate(rows):
        for column, net in enumerate(line):
            if net == ".":
                continue
            drain = unit.pin_at("D", column * pitch[0], row * pitch[1])
            shift_x, shift_y = move.get((column, row), (0, 0))
            landing = drain + unit.pin_at("D", column * pitch[0] + shift_x, row * pitch[1] + shift_y)
            riser = column * pitch[0] + RISER_START + row * RISER_PITCH + half
            level = drain.center().y
            draw.rect("met1", min(landing.left, riser - half), landing.bottom,
                      max(landing.right, riser + half), landing.top)
            draw.via_stack(riser - half, level - half, riser + half, level + half)
            draw.via_stack(riser - half, tracks[net] - half, riser + half, tracks[net] + half)
            draw.rect("met2", riser - half, level - half, riser + half, tracks[net] + half)

    # RING
    ring = GuardRing("p")
    outer = draw_ring(draw, ring, inner_box(top.bbox()))
    draw_markers(draw, ring, outer, ndiff=diffusion)
    centre = unit.diff.center()
    return DrawnArray(layout, top, pitch, (centre.x, centre.y), unit.diff)


def reference_array(columns, rows, references, move=None, name="array", slot_space=SLOT_SPACE):
    """A columns by rows array of dummies with DREF units at the given (column, row) slots.

    One unit on net A sits in the bottom left corner, so that the array has a second net in its ring.
    """
    pattern = [["."] * columns for _ in range(rows)]
    pattern[rows - 1][0] = "A"
    for column, row in references:
        pattern[rows - 1 - row][column] = "DREF"
    return draw_array([" ".join(line) for line in pattern], move=move, name=name, slot_space=slot_space)


# RINGED DEVICES

def ringed_device(kind="n", rings=("p",), electrode=None, stray=False, name="ringed"):
    """One unit device inside closed rings of the given kinds, innermost first.

    An N+ ring gets an N-well of its own shape unless every ring inside it is N+ around a PMOS,
    where one well box covers the device too. stray adds a second device outside every ring.
    """
    layout = new_layout()
    top = layout.create_cell(name)
    draw = Drawing(layout, top)
    device = unit_device(replace(UNIT, kind=kind), layout=layout)
    draw.place(device.cell)

    # RINGS
    content = device.bbox()
    outers = []
    single = len(rings) == 1 and (rings[0] == "n") == (kind == "p")
    for index, ring_kind in enumerate(rings):
        params = GuardRing(ring_kind)
        inner = inner_box(content)
        outer = draw_ring(draw, params, inner)
        outers.append(outer)
        content = outer
        if ring_kind == "n" and not single:
            width = outer.right - inner.right
            if kind == "p" and all(previous == "n" for previous in rings[:index + 1]):
                draw.box("nwell", grown(outer, tech.NWELL_ENCLOSE_NTAP))
            else:
                for side in sides(grown(inner, -tech.NWELL_ENCLOSE_NTAP), width + 2 * tech.NWELL_ENCLOSE_NTAP):
                    draw.box("nwell", side)
            content = grown(outer, tech.NWELL_ENCLOSE_NTAP)

    # MARKERS
    ndiff = db.Region(device.diff) if kind == "n" else None
    if single:
        draw_markers(draw, GuardRing(rings[0]), outers[0], ndiff=ndiff)
    stray_box = None
    if stray:
        shift = top.bbox().right + GAP - device.bbox().left
        draw.place(device.cell, shift, 0)
        stray_box = device.diff.moved(shift, 0)
    if not single or stray:
        draw.box("hvi", grown(top.bbox(), tech.HVI_ENCLOSE))

    if electrode:
        drain = device.pin("D").box
        draw.label("met1", electrode, drain.center().x, drain.center().y)
    return DrawnDevice(layout, top, device.diff, outers, stray_box)


# EDITS

def remove_column(drawn, column):
    """Remove the unit instances of one column, leaving the routing and the ring."""
    left = column * drawn.pitch[0] + drawn.unit_diff.left
    right = column * drawn.pitch[0] + drawn.unit_diff.right
    doomed = [item for item in drawn.top.each_inst() if left <= item.bbox().center().x <= right]
    for item in doomed:
        item.delete()
    return len(doomed)

def shapes(drawn, layer):
    return drawn.top.shapes(drawn.layout.layer(*tech.LAYERS[layer]))


def label(drawn, layer, text, x, y):
    Drawing(drawn.layout, drawn.top).label(layer, text, x, y)


def erase(drawn, layer, box):
    target = shapes(drawn, layer)
    remaining = db.Region(target) - db.Region(box)
    target.clear()
    target.insert(remaining)


def remove_cuts(drawn, layer, box):
    """Remove every whole cut that comes within the tap's contact enclosure of box."""
    reach = grown(box, tech.TAP_ENCLOSE_CONTACT)
    target = shapes(drawn, layer)
    doomed = [shape for shape in target.each() if shape.bbox().touches(reach)]
    for shape in doomed:
        target.erase(shape)


def side_band(drawn, length, ring=0):
    """A band of the given length across the left side of a ring, innermost first, at its middle."""
    outer = drawn.rings[ring]
    middle = (outer.bottom + outer.top) // 2 // tech.GRID * tech.GRID
    return db.Box(outer.left, middle - length // 2, outer.left + RING_WIDTH, middle + length // 2)


def cut_ring(drawn, layers, ring=0):
    """Open a ring on the given layers over GAP, and remove the contacts there."""
    band = side_band(drawn, GAP, ring)
    for layer in layers:
        erase(drawn, layer, band)
    for cut in ("licon", "mcon"):
        remove_cuts(drawn, cut, band)


def cut_met1_between_contacts(drawn):
    """A met1 cut below met1 spacing, between two mcons in the middle of the ring's left side."""
    band = side_band(drawn, 2 * GAP)
    cuts = sorted((shape.bbox() for shape in shapes(drawn, "mcon").each()
                   if shape.bbox().inside(band)), key=lambda box: box.bottom)
    lower, upper = cuts[len(cuts) // 2 - 1], cuts[len(cuts) // 2]
    middle = (lower.top + upper.bottom) // 2 // tech.GRID * tech.GRID
    erase(drawn, "met1", db.Box(band.left, middle - METAL_CUT // 2, band.right, middle + METAL_CUT // 2))
