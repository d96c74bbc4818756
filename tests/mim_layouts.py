from dataclasses import dataclass

import klayout.db as db

from dogstim import technology as tech
from dogstim.layout import Drawing, grown, new_layout

# These arrays are drawn for connectivity alone and are not DRC clean. A met2 riser passes under the
# plates of the rows above its own without a via2, and via2 lands under the capm.

UNIT = 2000
PITCH = (4000, 4000)
RISER_START = 60
RISER_PITCH = 320
RISER_WIDTH = 280
TRACK_GAP = 1000
TRACK_PITCH = 800
TRACK_WIDTH = 400
SHEET_MARGIN = 500


@dataclass
class DrawnMim:
    layout: db.Layout
    top: db.Cell
    pitch: tuple
    tracks: dict
    sheet: db.Box

    def slot(self, column, row):
        """The capm centre of a slot, which may lie between slots for a fractional column or row."""
        return (column * self.pitch[0] + UNIT // 2, row * self.pitch[1] + UNIT // 2)


def draw_mim_array(pattern, move=None, name="mim", pitch=PITCH):
    """MIM units after a map of bottom-plate nets, top row first and "." for a dummy.

    Each unit is a capm square on its met3 plate with one via3 up to a met4 sheet over the array,
    labelled TOP. A bit unit's plate drops through via2 to a met2 riser that climbs to a met3 track
    of its net above the array, which carries the net's label. A dummy's plate is left floating.
    move maps (column, row) to a shift in dbu of that unit alone, while its riser stays put.
    """
    move = move or {}
    rows = [line.split() for line in reversed(pattern)]
    columns = len(rows[0])
    if any(len(row) != columns for row in rows):
        raise ValueError("every row of the pattern needs the same number of slots")
    if RISER_START + (len(rows) - 1) * RISER_PITCH + RISER_WIDTH > UNIT:
        raise ValueError("too many rows for the risers to pass beside each other under a plate")

    layout = new_layout()
    top = layout.create_cell(name)
    draw = Drawing(layout, top)

    # UNITS
    for row in range(len(rows)):
        for column in range(columns):
            shift_x, shift_y = move.get((column, row), (0, 0))
            left, bottom = column * pitch[0] + shift_x, row * pitch[1] + shift_y
            capm = db.Box(left, bottom, left + UNIT, bottom + UNIT)
            draw.box("capm", capm)
            draw.box("met3", grown(capm, tech.MET3_ENCLOSE_CAPM))
            centre = capm.center()
            draw.box("via3", square(centre.x, centre.y, tech.VIA3_SIZE))

    # TOP PLATE
    sheet = grown(top.bbox(), SHEET_MARGIN)
    draw.box("met4", sheet)
    draw.label("met4", "TOP", sheet.left + SHEET_MARGIN // 2, sheet.bottom + SHEET_MARGIN // 2)

    # TRACKS
    nets = sorted({net for row in rows for net in row if net != "."})
    span_left = sheet.left
    span_right = sheet.right
    tracks = {}
    for index, net in enumerate(nets):
        centre = sheet.top + TRACK_GAP + index * TRACK_PITCH
        tracks[net] = centre
        draw.rect("met3", span_left, centre - TRACK_WIDTH // 2, span_right, centre + TRACK_WIDTH // 2)
        draw.label("met3", net, span_left + TRACK_WIDTH // 2, centre)

    # RISERS
    for row, line in enumerate(rows):
        for column, net in enumerate(line):
            if net == ".":
                continue
            shift_x, shift_y = move.get((column, row), (0, 0))
            riser = column * pitch[0] + RISER_START + row * RISER_PITCH + RISER_WIDTH // 2
            level = row * pitch[1] + UNIT // 2
            draw.box("via2", square(riser + shift_x, level + shift_y, tech.VIA2_SIZE))
            draw.box("via2", square(riser, tracks[net], tech.VIA2_SIZE))
            draw.rect("met2", riser - RISER_WIDTH // 2, level - RISER_WIDTH // 2,
                      riser + RISER_WIDTH // 2, tracks[net] + RISER_WIDTH // 2)

    return DrawnMim(layout, top, pitch, tracks, sheet)


def square(x, y, size):
    return db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


# EDITS

def join_track_to_top(drawn, net):
    """A met4 tongue from the TOP sheet over the net's track, with one via3 outside every capm."""
    draw = Drawing(drawn.layout, drawn.top)
    x = drawn.sheet.left + TRACK_WIDTH
    y = drawn.tracks[net]
    draw.rect("met4", x - TRACK_WIDTH // 2, drawn.sheet.top - TRACK_WIDTH, x + TRACK_WIDTH // 2, y + TRACK_WIDTH // 2)
    draw.box("via3", square(x, y, tech.VIA3_SIZE))


def mim_unit_over(drawn, x, y, landing=320):
    """A lone MIM unit whose plate drops through via2 and via onto the met1 under (x, y)."""
    draw = Drawing(drawn.layout, drawn.top)
    draw.via_stack(x - landing // 2, y - landing // 2, x + landing // 2, y + landing // 2)
    draw.box("via2", square(x, y, tech.VIA2_SIZE))
    capm = square(x, y, UNIT)
    draw.box("met3", grown(capm, tech.MET3_ENCLOSE_CAPM))
    draw.box("capm", capm)
    return capm
