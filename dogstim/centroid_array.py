from dataclasses import dataclass, replace

import klayout.db as db

from dogstim import technology as tech
from dogstim.device import UnitDevice, unit_device
from dogstim.guard_ring import GuardRing, draw_markers, draw_ring, inner_box
from dogstim.layout import Drawing, Generated, Instance, Pin, grid_floor, grown, new_layout

# PATTERN
# Rows from top to bottom. A digit is the bit that owns the slot, R the reference unit, x a spare dummy.
# Every bit of more than one unit is point-symmetric about the centre slot, which holds bit 0, so every
# bit's centroid falls on the centre. The reference sits next to the centre, with a dummy opposite.

PATTERN = (
    "43434",
    "24342",
    "431x4",
    "4R0x4",
    "4x134",
    "24342",
    "43434",
)

REFERENCE = "R"
SPARE = "x"

# ROUTING
# Tracks and landings carry one via1 with the via.5a enclosure on every side.

LANDING = tech.VIA_SIZE + 2 * max(tech.MET1_ENCLOSE_VIA, tech.MET2_ENCLOSE_VIA)
TRACK_PITCH = LANDING + max(tech.MET1_SPACE, tech.VIA_SPACE)
RAIL = 400
SLOT_GAP = 400
BUS_OFFSET = 800

assert TRACK_PITCH - LANDING >= tech.MET1_SPACE

# TAPS
# Each row's taps are pieces of one strip, at most TAP_PITCH long, each with a single contact stack at
# its centre. Magic's RC extraction makes a node at every cut and a loop wherever tap and met1 meet
# twice, so a strip contacted at minimum pitch extracts as thousands of VSS resistors.

TAP_PITCH = 5000
TAP_PAD = tech.CONTACT_SIZE + 2 * tech.LI_ENCLOSE_CONTACT

assert TAP_PITCH >= 2 * tech.TAP_ENCLOSE_CONTACT + tech.CONTACT_SIZE


@dataclass(frozen=True)
class CentroidArray:
    unit: UnitDevice
    weights: tuple = (1, 2, 4, 8, 16)
    pattern: tuple = PATTERN
    dummy_ring: int = 1
    kit: str = tech.KIT

    @property
    def bits(self):
        return [f"D{index}" for index in range(len(self.weights))]


def pattern_error(message):
    return tech.RuleError("pattern", "common centroid", message)


def check(params):
    tech.kit_root(params.kit)
    if params.unit.kind != "n":
        raise tech.RuleError("unit", "device", "the unit sources are nfet_g5v0d10v5 devices, kind n")
    if params.dummy_ring < 1:
        raise tech.RuleError("dummy_ring", "dummy ring", "the core needs at least one ring of dummy units")
    if params.unit.dummies:
        raise tech.RuleError("unit", "dummy ring", "the array's units carry no dummy fingers, the ring does")
    rows = [list(row) for row in params.pattern]
    if not rows or len({len(row) for row in rows}) != 1:
        raise pattern_error("the pattern's rows must be of equal length")
    height, width = len(rows), len(rows[0])
    if height % 2 == 0 or width % 2 == 0:
        raise pattern_error(f"the core is {width} by {height}, and must be odd by odd")

    # SLOT COUNTS
    symbols = {str(bit): weight for bit, weight in enumerate(params.weights)}
    counts = {}
    for row in rows:
        for symbol in row:
            if symbol not in symbols and symbol not in (REFERENCE, SPARE):
                raise pattern_error(f"unknown slot {symbol!r}, use a bit number, {REFERENCE} or {SPARE}")
            counts[symbol] = counts.get(symbol, 0) + 1
    for symbol, weight in symbols.items():
        if counts.get(symbol, 0) != weight:
            raise pattern_error(f"bit {symbol} has {counts.get(symbol, 0)} units, its weight is {weight}")
    if counts.get(REFERENCE, 0) != 1:
        raise pattern_error("the core holds exactly one reference unit")

    # SYMMETRY
    centre = rows[height // 2][width // 2]
    if centre not in symbols or symbols[centre] != 1:
        raise pattern_error("the centre slot must hold a bit of one unit")
    for row_index, row in enumerate(rows):
        for column, symbol in enumerate(row):
            opposite = rows[height - 1 - row_index][width - 1 - column]
            if symbol in symbols and symbols[symbol] > 1 and opposite != symbol:
                raise pattern_error(f"bit {symbol} at column {column}, row {row_index} has no point-symmetric twin")
    return rows


def tap_pieces(left, right):
    """The x spans of a row's taps, at most TAP_PITCH long and difftap.3 apart, across left to right."""
    count = -(-(right - left + tech.TAP_SPACE) // (TAP_PITCH + tech.TAP_SPACE))
    length = grid_floor((right - left - (count - 1) * tech.TAP_SPACE) // count)
    return [(left + index * (length + tech.TAP_SPACE), left + index * (length + tech.TAP_SPACE) + length)
            for index in range(count)]


def draw_tap(draw, left, right, bottom, top):
    """One tap with a licon, an li pad and an mcon at its centre."""
    tap = draw.rect("tap", left, bottom, right, top)
    x = grid_floor((left + right) // 2)
    y = grid_floor((bottom + top) // 2)
    half = tech.CONTACT_SIZE // 2
    draw.rect("licon", x - half, y - half, x + half, y + half)
    draw.rect("li", x - TAP_PAD // 2, bottom, x + TAP_PAD // 2, top)
    draw.rect("mcon", x - half, y - half, x + half, y + half)
    return tap


def slot_net(symbol, params):
    if symbol == REFERENCE:
        return "DREF"
    if symbol == SPARE:
        return None
    return params.bits[int(symbol)]


def centroid_array(params, name):
    """The unit sources in common centroid, with a ring of dummy units and a P+ guard ring."""
    rows = check(params)
    layout = new_layout()
    top = layout.create_cell(name)
    draw = Drawing(layout, top)
    unit = unit_device(replace(params.unit, gate_side="left"), layout=layout)

    # SLOT MAP
    # Grid rows count from the bottom, with the dummy ring around the core.
    ring = params.dummy_ring
    columns = len(rows[0]) + 2 * ring
    grid_rows = len(rows) + 2 * ring
    nets = [[None] * columns for _ in range(grid_rows)]
    for row_index, row in enumerate(rows):
        for column, symbol in enumerate(row):
            nets[grid_rows - 1 - ring - row_index][column + ring] = slot_net(symbol, params)

    # CHANNELS
    # Each row's drains and gates reach horizontal met1 tracks in the channel above the row. Every
    # channel has the height of the fullest one, so that the gates lie on a uniform grid.
    gate_pad = unit.pin("G").box
    drain_bar = unit.pin("D").box
    source_bar = unit.pin("S").box
    row_nets = []
    for grid_row in range(grid_rows):
        used = {net for net in nets[grid_row] if net is not None}
        row_nets.append((["VBN"] if used else []) + sorted(used))
    tracks = max(len(names) for names in row_nets)
    channel = tech.MET1_SPACE + tracks * TRACK_PITCH
    pitch_y = drain_bar.top - source_bar.bottom + channel
    pitch_x = unit.bbox().width() + SLOT_GAP

    # DEVICES AND JUMPERS
    # A unit's drain and gate climb on met2 to their tracks. A dummy's climb to the source rail of the
    # row above, so that all its terminals sit on VSS.
    track_lefts = {}
    track_bottoms = []
    jumpers = []
    instances = []
    for grid_row in range(grid_rows):
        y = grid_row * pitch_y
        track_bottom = y + drain_bar.top + tech.MET1_SPACE
        track_y = {net: track_bottom + index * TRACK_PITCH for index, net in enumerate(row_nets[grid_row])}
        rail_above = y + pitch_y + source_bar.bottom
        for column in range(columns):
            x = column * pitch_x
            draw.place(unit.cell, x, y)
            net = nets[grid_row][column]
            gate_x = x + gate_pad.center().x
            drain_x = x + drain_bar.center().x
            gate_y = y + gate_pad.center().y
            drain_y = y + (drain_bar.bottom + drain_bar.top) // 2
            if net is None:
                targets = [(gate_x, gate_y, rail_above, "VSS"), (drain_x, drain_y, rail_above, "VSS")]
            else:
                targets = [(gate_x, gate_y, track_y["VBN"], "VBN"), (drain_x, drain_y, track_y[net], net)]
            for jumper_x, start_y, end_bottom, target in targets:
                jumpers.append((jumper_x, start_y, end_bottom + LANDING // 2))
                if target != "VSS":
                    key = grid_row, target
                    track_lefts[key] = min(track_lefts.get(key, jumper_x), jumper_x)
            terminals = {"D": net or "VSS", "G": "VBN" if net else "VSS", "S": "VSS"}
            for item in unit.instances:
                role = net or "DUMMY"
                instances.append(Instance(
                    f"{role}_{column}_{grid_row}_{item.name}", item.model, terminals[item.drain],
                    terminals[item.gate], terminals[item.source], "VSS", item.width_um, item.length_um,
                    dummy=item.dummy or net is None))
        track_bottoms.append(track_y)

    half = LANDING // 2
    for jumper_x, start_y, end_y in jumpers:
        draw.via_stack(jumper_x - half, start_y - half, jumper_x + half, start_y + half)
        draw.via_stack(jumper_x - half, end_y - half, jumper_x + half, end_y + half)
        draw.rect("met2", jumper_x - half, start_y - half, jumper_x + half, end_y + half)

    # BUSES
    # One vertical met2 bus a net, right of the last column, joins that net's tracks in every channel.
    bus_nets = ["VBN"] + params.bits + ["DREF"]
    devices_right = (columns - 1) * pitch_x + unit.bbox().right
    bus_x = {net: devices_right + BUS_OFFSET + index * TRACK_PITCH + half for index, net in enumerate(bus_nets)}
    bus_bottoms = {}
    for (grid_row, net), left in sorted(track_lefts.items()):
        centre = track_bottoms[grid_row][net] + half
        draw.rect("met1", left - half, centre - half, bus_x[net] + half, centre + half)
        draw.via_stack(bus_x[net] - half, centre - half, bus_x[net] + half, centre + half)
        bus_bottoms[net] = min(bus_bottoms.get(net, centre), centre)

    # GUARD RING
    content = top.bbox()
    guard = GuardRing("p")
    inner = inner_box(content)
    outer = draw_ring(draw, guard, inner)
    ndiff = db.Region()
    for grid_row in range(grid_rows):
        for column in range(columns):
            ndiff.insert(unit.diff.moved(column * pitch_x, grid_row * pitch_y))
    draw_markers(draw, guard, outer, ndiff=ndiff)

    # SOURCE RAILS
    # Each row's source bars, and the rail above the top row, run into the ring's met1 on both sides.
    for grid_row in range(grid_rows + 1):
        y = grid_row * pitch_y
        draw.rect("met1", outer.left, y + source_bar.bottom, outer.right, y + source_bar.top)

    # SUBSTRATE TAPS
    # A ring round the whole array leaves inner units beyond the 15 um of LU.2, so a row of P+ taps
    # runs under the source rail of every row but the bottom one, which the ring reaches. The taps
    # cover the strip that one tap used to, less a difftap.3 gap every TAP_PITCH. Each row's implant
    # runs into the ring's, because two apart would break psdm.1.
    tap_left = inner.left + tech.DIFF_TO_TAP
    tap_right = inner.right - tech.DIFF_TO_TAP
    tap_top = -tech.DIFF_TO_TAP
    tap_bottom = tap_top - tech.TAP_WIDTH
    enclose = tech.IMPLANT_ENCLOSE_DIFF
    for grid_row in range(1, grid_rows):
        y = grid_row * pitch_y
        draw.rect("psdm", inner.left, y + tap_bottom - enclose, inner.right, y + tap_top + enclose)
        for left, right in tap_pieces(tap_left, tap_right):
            draw_tap(draw, left, right, y + tap_bottom, y + tap_top)

    # PORTS
    generated = Generated(name, layout, top, bus_nets + ["VSS"])
    pin_top = outer.top + LANDING
    for net in bus_nets:
        if net not in bus_bottoms:
            raise pattern_error(f"no slot uses {net}")
        draw.rect("met2", bus_x[net] - half, bus_bottoms[net] - half, bus_x[net] + half, pin_top + LANDING)
        pin = db.Box(bus_x[net] - half, pin_top, bus_x[net] + half, pin_top + LANDING)
        generated.pins.append(Pin(net, "met2", pin))
        draw.port("met2", net, pin)
    ring_metal = db.Box(outer.left, outer.bottom, outer.right, inner.bottom)
    generated.pins.append(Pin("VSS", "met1", ring_metal))
    draw.port("met1", "VSS", ring_metal)
    generated.instances = instances
    generated.ring = outer
    return generated
