import re
from dataclasses import dataclass

import klayout.db as db

from dogstim import technology as tech
from dogstim.layout import Drawing, Generated, Instance, Pin, new_layout

# LAYOUT CHOICES
# Each value is a choice above the rules it must clear, which the asserts name.

STRIP = 300
GATE_BAR_GAP = 200
SOURCE_BAR_GAP = 300
GATE_BAR = tech.CONTACT_SIZE + 2 * tech.POLY_ENCLOSE_CONTACT
DRAIN_BAR_GAP = 200
BAR = 400
PAD_OFFSET = 400
METAL_STRIP = tech.MCON_SIZE + 2 * tech.MET1_ENCLOSE_MCON

assert STRIP >= tech.CONTACT_SIZE + 2 * tech.CONTACT_TO_GATE
assert STRIP >= tech.DIFF_PAST_GATE and STRIP >= tech.POLY_SPACE
assert GATE_BAR_GAP >= tech.POLY_TO_DIFF
assert SOURCE_BAR_GAP - tech.LI_ENCLOSE_CONTACT - tech.MET1_ENCLOSE_MCON >= tech.MET1_SPACE
assert GATE_BAR_GAP + tech.POLY_ENCLOSE_CONTACT >= tech.POLY_CONTACT_TO_DIFF
assert GATE_BAR_GAP - tech.LI_ENCLOSE_CONTACT + tech.POLY_ENCLOSE_CONTACT >= tech.LI_SPACE
assert tech.GATE_LENGTH_MIN + STRIP - GATE_BAR >= tech.NPC_SPACE
assert tech.GATE_LENGTH_MIN + STRIP - METAL_STRIP >= tech.MET1_SPACE


@dataclass(frozen=True)
class UnitDevice:
    kind: str
    width: float
    length: float
    fingers: int = 2
    dummies: int = 1
    contact_rows: int = 0
    gate_side: str = "left"
    kit: str = tech.KIT

    @property
    def model(self):
        return tech.DEVICES[self.kind]

    @property
    def name(self):
        width = f"{self.width:g}".replace(".", "p")
        length = f"{self.length:g}".replace(".", "p")
        return (f"{self.kind}fet_w{width}_l{length}_f{self.fingers}_d{self.dummies}"
                f"_c{self.contact_rows}_{self.gate_side[0]}")


# KLayout appends $1, $2 and so on to a second cell of the same name in one layout
CELL_NAME = re.compile(r"([np])fet_w(\d+(?:p\d+)?)_l(\d+(?:p\d+)?)_f(\d+)_d(\d+)_c(\d+)_([lr])(?:\$\d+)?")


def record_of(cell_name):
    """The parameter record that UnitDevice.name wrote into a cell name, or None for any other cell."""
    found = CELL_NAME.fullmatch(cell_name)
    if found is None:
        return None
    kind, width, length, fingers, dummies, rows, side = found.groups()
    return UnitDevice(kind, float(width.replace("p", ".")), float(length.replace("p", ".")), int(fingers),
                      int(dummies), int(rows), "left" if side == "l" else "right")


def check(params):
    tech.kit_root(params.kit)
    tech.check_kind(params.kind)
    length = tech.to_nm(params.length, "length")
    width = tech.to_nm(params.width, "width")
    if length < tech.GATE_LENGTH_MIN:
        raise tech.RuleError("length", tech.GATE_LENGTH_MIN.rule_name,
                             f"L of {params.length} um is under {tech.GATE_LENGTH_MIN / 1000} um")
    if width < tech.DEVICE_WIDTH_MIN:
        raise tech.RuleError("width", tech.DEVICE_WIDTH_MIN.rule_name,
                             f"W of {params.width} um is under {tech.DEVICE_WIDTH_MIN / 1000} um")
    if params.fingers < 1:
        raise tech.RuleError("fingers", "fingers", "a device needs at least one finger")
    if params.dummies < 0:
        raise tech.RuleError("dummies", "dummies", "the dummy count cannot be negative")
    if params.dummies and params.fingers % 2:
        raise tech.RuleError("fingers", "dummies",
                             "dummies need an even finger count, so both ends are source")
    if params.gate_side not in ("left", "right"):
        raise tech.RuleError("gate_side", "gate_side", "the gate pad sits left or right")
    most = contacts_that_fit(width)
    if params.contact_rows < 0 or params.contact_rows > most:
        raise tech.RuleError("contact_rows", tech.CONTACT_SPACE.rule_name,
                             f"{params.contact_rows} contact rows do not fit in W of {params.width} um")
    return width, length


def contacts_that_fit(width):
    room = width - 2 * tech.DIFF_ENCLOSE_CONTACT
    return max(0, (room - tech.CONTACT_SIZE) // (tech.CONTACT_SIZE + tech.CONTACT_SPACE) + 1)


def unit_device(params, name=None, layout=None):
    width, length = check(params)
    layout = layout or new_layout()
    cell = layout.create_cell(name or params.name)
    draw = Drawing(layout, cell)
    generated = Generated(name or params.name, layout, cell, ["D", "G", "S", "B"])

    gates = params.fingers + 2 * params.dummies
    pitch = length + STRIP
    diff_right = gates * pitch + STRIP
    rows = params.contact_rows or contacts_that_fit(width)

    # DIFFUSION AND IMPLANT
    draw.rect("diff", 0, 0, diff_right, width)
    implant = "nsdm" if params.kind == "n" else "psdm"
    enclose = tech.IMPLANT_ENCLOSE_DIFF
    draw.rect(implant, -enclose, -enclose, diff_right + enclose, width + enclose)

    # STRIP NETS
    strips = []
    for index in range(gates + 1):
        real = index - params.dummies
        if 0 < real <= params.fingers and real % 2:
            strips.append("D")
        else:
            strips.append("S")
    gate_real = [params.dummies <= index < params.dummies + params.fingers for index in range(gates)]

    # CONTACT COLUMNS
    span = rows * tech.CONTACT_SIZE + (rows - 1) * tech.CONTACT_SPACE
    contact_bottom = (width - span) // 2 // tech.GRID * tech.GRID
    li_bottom = contact_bottom - tech.LI_ENCLOSE_CONTACT
    li_top = contact_bottom + span + tech.LI_ENCLOSE_CONTACT
    drain_bar_bottom = width + GATE_BAR_GAP + GATE_BAR + DRAIN_BAR_GAP + 2 * tech.MET1_SPACE
    source_bar_top = -SOURCE_BAR_GAP
    source_bar_bottom = source_bar_top - BAR
    strip_boxes = {"S": [], "D": []}
    for index, net in enumerate(strips):
        centre = STRIP // 2 + index * pitch
        half = tech.CONTACT_SIZE // 2
        for row in range(rows):
            y = contact_bottom + row * (tech.CONTACT_SIZE + tech.CONTACT_SPACE)
            draw.rect("licon", centre - half, y, centre + half, y + tech.CONTACT_SIZE)
        draw.rect("li", centre - half, li_bottom, centre + half, li_top)
        cuts = draw.squares("mcon", centre - half, li_bottom, centre + half, li_top,
                            tech.MCON_SIZE, tech.MCON_SPACE)
        metal_half = METAL_STRIP // 2
        if net == "S":
            box = draw.rect("met1", centre - metal_half, source_bar_bottom,
                            centre + metal_half, cuts[-1].top + tech.MET1_ENCLOSE_MCON)
        else:
            box = draw.rect("met1", centre - metal_half, cuts[0].bottom - tech.MET1_ENCLOSE_MCON,
                            centre + metal_half, drain_bar_bottom)
        strip_boxes[net].append(box)

    # GATES
    gate_bar_bottom = width + GATE_BAR_GAP
    gate_bar_top = gate_bar_bottom + GATE_BAR
    pad_bottom = source_bar_top - GATE_BAR
    real_lefts = []
    for index in range(gates):
        left = STRIP + index * pitch
        if gate_real[index]:
            draw.rect("poly", left, -tech.POLY_ENDCAP, left + length, gate_bar_bottom)
            real_lefts.append(left)
        else:
            draw.rect("poly", left, pad_bottom, left + length, width + tech.POLY_ENDCAP)
            dummy_contact(draw, left + length // 2, pad_bottom)
    draw.rect("poly", real_lefts[0], gate_bar_bottom, real_lefts[-1] + length, gate_bar_top)
    half = tech.CONTACT_SIZE // 2
    contact_y = gate_bar_bottom + tech.POLY_ENCLOSE_CONTACT
    for left in real_lefts:
        centre = left + length // 2
        draw.rect("licon", centre - half, contact_y, centre + half, contact_y + tech.CONTACT_SIZE)
    draw.rect("npc", real_lefts[0] + length // 2 - half - tech.NPC_ENCLOSE_CONTACT, gate_bar_bottom,
              real_lefts[-1] + length // 2 + half + tech.NPC_ENCLOSE_CONTACT, gate_bar_top)

    # GATE PAD
    li_gate_bottom = contact_y - tech.LI_ENCLOSE_CONTACT
    li_gate_top = contact_y + tech.CONTACT_SIZE + tech.LI_ENCLOSE_CONTACT
    if params.gate_side == "left":
        pad_centre = -PAD_OFFSET
        li_left, li_right = pad_centre - half, real_lefts[-1] + length // 2 + half
    else:
        pad_centre = diff_right + PAD_OFFSET
        li_left, li_right = real_lefts[0] + length // 2 - half, pad_centre + half
    draw.rect("li", li_left, li_gate_bottom, li_right, li_gate_top)
    mcon_y = contact_y
    draw.rect("mcon", pad_centre - half, mcon_y, pad_centre + half, mcon_y + tech.MCON_SIZE)
    metal_half = METAL_STRIP // 2
    gate_pad = draw.rect("met1", pad_centre - metal_half, mcon_y - tech.MET1_ENCLOSE_MCON,
                         pad_centre + metal_half, mcon_y + tech.MCON_SIZE + tech.MET1_ENCLOSE_MCON)

    # BARS
    source_boxes = strip_boxes["S"]
    source_bar = draw.rect("met1", min(b.left for b in source_boxes), source_bar_bottom,
                           max(b.right for b in source_boxes), source_bar_top)
    drain_boxes = strip_boxes["D"]
    drain_bar = draw.rect("met1", min(b.left for b in drain_boxes), drain_bar_bottom,
                          max(b.right for b in drain_boxes), drain_bar_bottom + BAR)

    generated.pins = [
        Pin("G", "met1", gate_pad),
        Pin("S", "met1", source_bar),
        Pin("D", "met1", drain_bar),
    ]
    generated.diff = db.Box(0, 0, diff_right, width)
    for index in range(gates):
        if gate_real[index]:
            generated.instances.append(Instance(f"M{index}", params.model, "D", "G", "S", "B",
                                                params.width, params.length))
        else:
            generated.instances.append(Instance(f"D{index}", params.model, "S", "S", "S", "B",
                                                params.width, params.length, dummy=True))
    return generated


def dummy_contact(draw, centre, pad_bottom):
    """Tie a dummy gate to the source bar through a poly contact below the diffusion."""
    half = tech.CONTACT_SIZE // 2
    y = pad_bottom + tech.POLY_ENCLOSE_CONTACT
    draw.rect("licon", centre - half, y, centre + half, y + tech.CONTACT_SIZE)
    draw.rect("npc", centre - half - tech.NPC_ENCLOSE_CONTACT, pad_bottom,
              centre + half + tech.NPC_ENCLOSE_CONTACT, pad_bottom + GATE_BAR)
    draw.rect("li", centre - half, y - tech.LI_ENCLOSE_CONTACT,
              centre + half, y + tech.CONTACT_SIZE + tech.LI_ENCLOSE_CONTACT)
    draw.rect("mcon", centre - half, y, centre + half, y + tech.MCON_SIZE)
