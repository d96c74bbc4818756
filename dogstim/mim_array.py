from dataclasses import dataclass

import klayout.db as db

from dogstim import technology as tech
from dogstim.layout import Capacitor, Drawing, Generated, Pin, grown, new_layout

# PATTERN
# Rows from top to bottom, one digit a slot naming the bit that owns it. The largest bit takes every
# other slot, the two bits of one unit sit next to the centre, and every bit of more than one unit is
# point-symmetric about the centre, so every bit's centroid falls on it.

PATTERN = (
    "64656465",
    "56565636",
    "64626465",
    "56560636",
    "63616565",
    "56462646",
    "63656565",
    "56465646",
)

# SPACING
# Neighbouring bottom plates belong to different bits, so capm squares stand apart by the plate
# spacing plus both plates' enclosures. A routing channel keeps its met3 tracks the Magic capm.11
# distance from every capm.

UNIT_GAP = tech.snap_up(tech.PLATE_SPACE + 2 * tech.MET3_ENCLOSE_CAPM)
TRACK_WIDTH = tech.VIA2_SIZE + 2 * tech.MET3_ENCLOSE_VIA2
TRACK_PITCH = TRACK_WIDTH + tech.MET3_SPACE

# Magic reads a via2 cut as a contact 40 nm larger on every side and measures capm.8 from that
# contact, so the cut stands 40 nm further from the capm than the rule says.
VIA2_FROM_CAPM = tech.CAPM_TO_VIA2 + 40

# A plate's tab and the met2 jumper under it share one width, which via2.5's enclosure sets.
TAB_WIDTH = tech.VIA2_SIZE + 2 * tech.MET2_ENCLOSE_VIA2
JUMPER_WIDTH = TAB_WIDTH
JUMPER_OFFSET = 1000
TAB_REACH = VIA2_FROM_CAPM + tech.VIA2_SIZE + tech.MET2_ENCLOSE_VIA2
DUMMY_TAB_WIDTH = tech.VIA3_SIZE + 2 * tech.MET3_ENCLOSE_VIA3
DUMMY_TAB_REACH = tech.CAPM_TO_VIA3 + tech.VIA3_SIZE + tech.MET3_ENCLOSE_VIA3
SPINE_WIDTH = 2 * tech.MET4_WIDTH
STRAP_WIDTH = 600
BUS_OFFSET = 1000
PIN_WIDTH = 400
PIN_LENGTH = 800
BUS_PITCH = PIN_WIDTH + tech.MET3_SPACE

assert SPINE_WIDTH <= UNIT_GAP - 2 * tech.MET4_WIDE_SPACE
assert TAB_REACH + tech.MET3_WIDE_SPACE <= tech.CAPM_TO_MET3


@dataclass(frozen=True)
class MimArray:
    width: float = 4.0
    length: float = 4.0
    weights: tuple = (1, 1, 2, 4, 8, 16, 32)
    pattern: tuple = PATTERN
    dummy_ring: int = 1
    kit: str = tech.KIT

    @property
    def bits(self):
        return [f"B{index}" for index in range(len(self.weights))]


def pattern_error(message):
    return tech.RuleError("pattern", "common centroid", message)


def check(params):
    tech.kit_root(params.kit)

    # UNIT
    width = tech.to_nm(params.width, "width")
    length = tech.to_nm(params.length, "length")
    for name, value in (("width", width), ("length", length)):
        if value < tech.CAPM_WIDTH_MIN:
            raise tech.RuleError(name, tech.CAPM_WIDTH_MIN.rule_name,
                                 f"{value / 1000:g} um is under the {tech.CAPM_WIDTH_MIN / 1000:g} um capm minimum")
    if params.dummy_ring != 1:
        raise tech.RuleError("dummy_ring", "dummy ring", "the array is drawn with one ring of dummy units")
    if not params.weights or any(not isinstance(weight, int) or weight < 1 for weight in params.weights):
        raise tech.RuleError("weights", "bit map", "every bit weight is a whole number of units, at least 1")
    if len(params.weights) > 10:
        raise tech.RuleError("weights", "bit map", "the pattern names bits by one digit, so at most 10 bits")

    # SHAPE
    rows = [list(row) for row in params.pattern]
    if not rows or len({len(row) for row in rows}) != 1:
        raise pattern_error("the pattern's rows must be of equal length")
    height, width_slots = len(rows), len(rows[0])
    if height % 2:
        raise tech.RuleError("pattern", "routing channel", f"the core has {height} rows, and two rows share "
                             "each routing channel, so the count must be even")

    # SLOT COUNTS
    counts = {}
    for row in rows:
        for symbol in row:
            if not symbol.isdigit() or int(symbol) >= len(params.weights):
                raise pattern_error(f"unknown slot {symbol!r}, use a bit number from 0 to {len(params.weights) - 1}")
            counts[int(symbol)] = counts.get(int(symbol), 0) + 1
    if sum(params.weights) != height * width_slots:
        raise tech.RuleError("weights", "bit map", f"the weights add up to {sum(params.weights)} units, "
                             f"the pattern places {height * width_slots}")
    for bit, weight in enumerate(params.weights):
        if counts.get(bit, 0) != weight:
            raise tech.RuleError("pattern", "bit map", f"bit {bit} has {counts.get(bit, 0)} units, "
                                 f"its weight is {weight}")

    # CENTROIDS
    for row_index, row in enumerate(rows):
        for column, symbol in enumerate(row):
            weight = params.weights[int(symbol)]
            if weight == 1:
                if abs(2 * row_index - (height - 1)) > 2 or abs(2 * column - (width_slots - 1)) > 2:
                    raise pattern_error(f"bit {symbol} of one unit at column {column}, row {row_index} "
                                        "is not in a slot next to the centre")
            elif rows[height - 1 - row_index][width_slots - 1 - column] != symbol:
                raise pattern_error(f"bit {symbol} at column {column}, row {row_index} has no point-symmetric twin")
    return rows, width, length


def mim_array(params, name):
    """Unit MIM capacitors in common centroid inside a ring of dummy units, TOP on met4 and bits on met3."""
    rows, width, length = check(params)
    layout = new_layout()
    top = layout.create_cell(name)
    draw = Drawing(layout, top)

    # SLOT MAP
    # Core rows count from the bottom. Grid rows and columns add the dummy ring.
    core_rows = len(rows)
    core_columns = len(rows[0])
    bit_at = {(column, row): int(rows[core_rows - 1 - row][column])
              for row in range(core_rows) for column in range(core_columns)}

    # CHANNELS
    # Core rows 2j and 2j + 1 share the channel between them, with one met3 track for each bit
    # that the two rows hold.
    channel_bits = []
    for pair in range(core_rows // 2):
        bits = {bit_at[(column, row)] for row in (2 * pair, 2 * pair + 1) for column in range(core_columns)}
        channel_bits.append(sorted(bits))
    tracks = max(len(bits) for bits in channel_bits)
    channel = 2 * tech.CAPM_TO_MET3 + tracks * TRACK_WIDTH + (tracks - 1) * tech.MET3_SPACE

    # GRID
    grid_columns = core_columns + 2
    grid_rows = core_rows + 2
    pitch_x = width + UNIT_GAP
    x_of = [column * pitch_x for column in range(grid_columns)]
    y_of = [0]
    for grid_row in range(1, grid_rows):
        below = grid_row - 2
        gap = channel if 0 <= below < core_rows - 1 and below % 2 == 0 else UNIT_GAP
        y_of.append(y_of[-1] + length + gap)

    def capm(column, grid_row):
        return db.Box(x_of[column], y_of[grid_row], x_of[column] + width, y_of[grid_row] + length)

    # UNITS
    # Each unit is a capm square on its met3 plate with via3 cuts up to met4, under the strap alone
    # for a core unit.
    instances = []
    for grid_row in range(grid_rows):
        for column in range(grid_columns):
            box = capm(column, grid_row)
            draw.box("capm", box)
            draw.box("met3", grown(box, tech.MET3_ENCLOSE_CAPM))
            inner = grown(box, -tech.CAPM_ENCLOSE_VIA3)
            core = (column - 1, grid_row - 1)
            if core in bit_at:
                strap = strap_box(box)
                inner = db.Box(inner.left, strap.bottom + tech.MET4_ENCLOSE_VIA3,
                               inner.right, strap.top - tech.MET4_ENCLOSE_VIA3)
            draw.squares("via3", inner.left, inner.bottom, inner.right, inner.top, tech.VIA3_SIZE, tech.VIA3_SPACE)
            if core in bit_at:
                net = params.bits[bit_at[core]]
                instances.append(Capacitor(f"{net}_{core[0]}_{core[1]}", tech.MIM, "TOP", net,
                                           params.width, params.length))
            else:
                instances.append(Capacitor(f"DUMMY_{column}_{grid_row}", tech.MIM, "VSS", "VSS",
                                           params.width, params.length))

    # TOP PLATES
    # One narrow met4 strap a core row, running half a gap past the outer units so that every unit
    # sees the same strap over its plate edges, and a spine in the centre gap that leaves through the
    # top dummy row. Keep the strap narrow, because the met4 over a bottom plate's rim couples it to TOP.
    # In Magic's extraction a strap as wide as the capm added 1.8 fF to every unit (5%), this one 0.8 fF.
    half_gap = UNIT_GAP // 2
    core_left = x_of[1] - half_gap
    core_right = x_of[core_columns] + width + half_gap
    for row in range(core_rows):
        strap = strap_box(capm(1, row + 1))
        draw.rect("met4", core_left, strap.bottom, core_right, strap.top)
    spine_x = x_of[core_columns // 2] + width + half_gap
    ring_top = y_of[grid_rows - 1] + length + DUMMY_TAB_REACH
    pin_bottom = ring_top + BUS_OFFSET
    spine = draw.rect("met4", spine_x - SPINE_WIDTH // 2, y_of[1], spine_x + SPINE_WIDTH // 2, pin_bottom + PIN_LENGTH)

    # DUMMY RING
    # Each dummy's top plate reaches the VSS ring on met4 through its own cuts, and its bottom plate
    # through one via3 on an outward tab. The ring opens only where the spine leaves.
    left = x_of[0] - DUMMY_TAB_REACH
    right = x_of[grid_columns - 1] + width + DUMMY_TAB_REACH
    bottom = y_of[0] - DUMMY_TAB_REACH
    ring = [
        draw.rect("met4", left, bottom, x_of[0] + width, ring_top),
        draw.rect("met4", x_of[grid_columns - 1], bottom, right, ring_top),
        draw.rect("met4", left, bottom, right, y_of[0] + length),
        draw.rect("met4", left, y_of[grid_rows - 1], spine.left - tech.MET4_WIDE_SPACE, ring_top),
        draw.rect("met4", spine.right + tech.MET4_WIDE_SPACE, y_of[grid_rows - 1], right, ring_top),
    ]
    for grid_row in range(grid_rows):
        for column in range(grid_columns):
            if (column - 1, grid_row - 1) not in bit_at:
                draw_dummy_tab(draw, capm(column, grid_row), dummy_side(column, grid_row, grid_columns, grid_rows))

    # BIT ROUTING
    # A core unit's plate drops through via2 on a tab into a met2 jumper that climbs to its bit's
    # track. The jumpers of the two rows of a channel stand either side of the unit's centre line.
    bus_x = {bit: right + BUS_OFFSET + bit * BUS_PITCH + PIN_WIDTH // 2 for bit in range(len(params.weights))}
    bus_bottom = {}
    for pair, bits in enumerate(channel_bits):
        lower = capm(1, 2 * pair + 1)
        track_y = {bit: lower.top + tech.CAPM_TO_MET3 + index * TRACK_PITCH + TRACK_WIDTH // 2
                   for index, bit in enumerate(bits)}
        starts = {}
        for row in (2 * pair, 2 * pair + 1):
            for column in range(core_columns):
                bit = bit_at[(column, row)]
                box = capm(column + 1, row + 1)
                upward = row % 2 == 0
                jumper_x = box.center().x + (-JUMPER_OFFSET if upward else JUMPER_OFFSET)
                draw_plate_drop(draw, box, jumper_x, track_y[bit], upward)
                starts[bit] = min(starts.get(bit, jumper_x), jumper_x)
        for bit, y in track_y.items():
            reach = TAB_WIDTH // 2
            draw.rect("met3", starts[bit] - reach, y - TRACK_WIDTH // 2, bus_x[bit] + reach, y + TRACK_WIDTH // 2)
            draw_via2(draw, bus_x[bit], y)
            bus_bottom[bit] = min(bus_bottom.get(bit, y), y)

    # PORTS
    generated = Generated(name, layout, top, ["TOP"] + params.bits + ["VSS"])
    pin = db.Box(spine.left, pin_bottom, spine.right, spine.top)
    generated.pins.append(Pin("TOP", "met4", pin))
    draw.port("met4", "TOP", pin)
    for bit, x in bus_x.items():
        if bit not in bus_bottom:
            raise pattern_error(f"no slot uses bit {bit}")
        reach = tech.VIA2_SIZE // 2 + tech.MET2_ENCLOSE_VIA2
        draw.rect("met2", x - JUMPER_WIDTH // 2, bus_bottom[bit] - reach, x + JUMPER_WIDTH // 2,
                  pin_bottom + PIN_LENGTH // 2 + reach)
        draw_via2(draw, x, pin_bottom + PIN_LENGTH // 2)
        pin = db.Box(x - PIN_WIDTH // 2, pin_bottom, x + PIN_WIDTH // 2, pin_bottom + PIN_LENGTH)
        draw.box("met3", pin)
        generated.pins.append(Pin(params.bits[bit], "met3", pin))
        draw.port("met3", params.bits[bit], pin)
    generated.pins.append(Pin("VSS", "met4", ring[2]))
    draw.port("met4", "VSS", ring[2])
    generated.instances = instances
    return generated


def strap_box(box):
    middle = box.center().y
    return db.Box(box.left, middle - STRAP_WIDTH // 2, box.right, middle + STRAP_WIDTH // 2)


def dummy_side(column, grid_row, grid_columns, grid_rows):
    if column == 0:
        return "left"
    if column == grid_columns - 1:
        return "right"
    return "bottom" if grid_row == 0 else "top"


def draw_dummy_tab(draw, box, side):
    """A met3 tab off the plate with one via3 to the ring above, the cut the capm.5 distance out."""
    centre = box.center()
    half = DUMMY_TAB_WIDTH // 2
    near = tech.CAPM_TO_VIA3
    if side in ("left", "right"):
        edge = box.left if side == "left" else box.right
        sign = -1 if side == "left" else 1
        cut_x = edge + sign * (near + tech.VIA3_SIZE // 2)
        tab = db.Box(min(edge, edge + sign * DUMMY_TAB_REACH), centre.y - half,
                     max(edge, edge + sign * DUMMY_TAB_REACH), centre.y + half)
        cut = db.Box(cut_x - tech.VIA3_SIZE // 2, centre.y - tech.VIA3_SIZE // 2,
                     cut_x + tech.VIA3_SIZE // 2, centre.y + tech.VIA3_SIZE // 2)
    else:
        edge = box.bottom if side == "bottom" else box.top
        sign = -1 if side == "bottom" else 1
        cut_y = edge + sign * (near + tech.VIA3_SIZE // 2)
        tab = db.Box(centre.x - half, min(edge, edge + sign * DUMMY_TAB_REACH),
                     centre.x + half, max(edge, edge + sign * DUMMY_TAB_REACH))
        cut = db.Box(centre.x - tech.VIA3_SIZE // 2, cut_y - tech.VIA3_SIZE // 2,
                     centre.x + tech.VIA3_SIZE // 2, cut_y + tech.VIA3_SIZE // 2)
    draw.box("met3", tab)
    draw.box("via3", cut)


def draw_via2(draw, x, y):
    half = tech.VIA2_SIZE // 2
    draw.rect("via2", x - half, y - half, x + half, y + half)


def draw_plate_drop(draw, box, x, track_y, upward):
    """The plate's via2 tab, the met2 jumper and the via2 onto the bit's track."""
    edge = box.top if upward else box.bottom
    sign = 1 if upward else -1
    via_y = edge + sign * (VIA2_FROM_CAPM + tech.VIA2_SIZE // 2)
    reach = edge + sign * TAB_REACH
    draw.rect("met3", x - TAB_WIDTH // 2, min(edge, reach), x + TAB_WIDTH // 2, max(edge, reach))
    draw_via2(draw, x, via_y)
    draw_via2(draw, x, track_y)
    end = tech.VIA2_SIZE // 2 + tech.MET2_ENCLOSE_VIA2
    draw.rect("met2", x - JUMPER_WIDTH // 2, min(via_y, track_y) - end, x + JUMPER_WIDTH // 2, max(via_y, track_y) + end)
