import klayout.db as db

from dogstim import technology as tech
from dogstim.layout import Drawing, new_layout
from dogstim.router import HALF, PITCH, Router, Terminal

# These cells hold pins and obstacles on the router's grid and nothing else. They are checked for
# connectivity and met1 and met2 spacing, not for the other DRC rules.

CONDUCTORS = ("li", "met1", "met2")
CUTS = {"mcon": ("li", "met1"), "via": ("met1", "met2")}
SPACING = {"met1": tech.MET1_SPACE, "met2": tech.MET2_SPACE}


def node(column, row):
    return (column * PITCH, row * PITCH)


def square(column, row, half=HALF):
    x, y = node(column, row)
    return db.Box(x - half, y - half, x + half, y + half)


class Canvas:
    """A scratch cell with pins and obstacles, and a router over a block of tracks."""

    def __init__(self, name="route"):
        self.layout = new_layout()
        self.top = self.layout.create_cell(name)
        self.draw = Drawing(self.layout, self.top)
        self.terminals = {}

    def pin(self, net, name, layer, box):
        self.draw.box(layer, box)
        terminal = Terminal(net, name, layer, box)
        self.terminals.setdefault(net, []).append(terminal)
        return terminal

    def obstacle(self, layer, box):
        return self.draw.box(layer, box)

    def router(self, columns, rows):
        left, bottom = node(columns[0], rows[0])
        right, top = node(columns[1], rows[1])
        return Router(self.layout, self.top, area=db.Box(left, bottom, right, top))

    def nets(self, order=None):
        return [(net, self.terminals[net]) for net in order or self.terminals]


# LAYOUTS

def detour(bar_top):
    """Net A from a met1 pin at (0, 2) to one at (8, 2), past a 200 nm met1 bar on column 4 that rises
    from below the grid to bar_top."""
    canvas = Canvas("detour")
    canvas.pin("A", "A.left", "met1", square(0, 2))
    canvas.pin("A", "A.right", "met1", square(8, 2))
    x, _ = node(4, 0)
    canvas.obstacle("met1", db.Box(x - 100, -1000, x + 100, bar_top))
    return canvas


def crossing():
    """Net H across row 4 between met2 pins, net V up column 4 between met1 pins."""
    canvas = Canvas("crossing")
    canvas.pin("H", "H.left", "met2", square(0, 4))
    canvas.pin("H", "H.right", "met2", square(8, 4))
    canvas.pin("V", "V.bottom", "met1", square(4, 0))
    canvas.pin("V", "V.top", "met1", square(4, 8))
    return canvas


def contested():
    """Net A along row 4 between met1 pins at columns 0 and 8, net B along the same row between met2 pins
    at columns 3 and 5. Whichever net comes second has to leave row 4."""
    canvas = Canvas("contested")
    canvas.pin("A", "A.left", "met1", square(0, 4))
    canvas.pin("A", "A.right", "met1", square(8, 4))
    canvas.pin("B", "B.left", "met2", square(3, 4))
    canvas.pin("B", "B.right", "met2", square(5, 4))
    return canvas


def boxed(gap, boxed_first=False):
    """Net A from a met1 pin at (4, 4), closed in by a met1 and a met2 ring, to a met1 pin at (8, 8).

    Each ring's inside edge lies gap from the landing on the pin's own node and overlaps the landings on
    the four nodes next to it.
    """
    canvas = Canvas("boxed")
    pins = [("A.boxed", square(4, 4)), ("A.free", square(8, 8))]
    for name, box in pins if boxed_first else pins[::-1]:
        canvas.pin("A", name, "met1", box)
    for layer in ("met1", "met2"):
        ring(canvas, layer, square(4, 4, HALF + gap), 140)
    return canvas


def ring(canvas, layer, inside, width):
    left, bottom, right, top = inside.left, inside.bottom, inside.right, inside.top
    canvas.obstacle(layer, db.Box(left - width, bottom - width, right + width, bottom))
    canvas.obstacle(layer, db.Box(left - width, top, right + width, top + width))
    canvas.obstacle(layer, db.Box(left - width, bottom, left, top))
    canvas.obstacle(layer, db.Box(right, bottom, right + width, top))


def off_track(lift):
    """Net B from a 200 nm met1 pin between columns 4 and 5, whose bottom edge lies lift above row 4, to
    a met1 pin at (8, 8)."""
    canvas = Canvas("off_track")
    x, y = node(4, 4)
    canvas.pin("B", "B.off", "met1", db.Box(x + 130, y + lift, x + 330, y + lift + 200))
    canvas.pin("B", "B.far", "met1", square(8, 8))
    return canvas


def stub():
    """Net R from a met1 pin at (0, 0) to a met2 pin on column 6 whose bottom edge lies 100 nm above row 4,
    so that no met1 track runs over it."""
    canvas = Canvas("stub")
    canvas.pin("R", "R.start", "met1", square(0, 0))
    x, y = node(6, 4)
    canvas.pin("R", "R.end", "met2", db.Box(x - HALF, y + 100, x + HALF, y + 420))
    return canvas


def local_interconnect():
    """Net L from a 400 nm li pin centred on (0, 0) to a met1 pin at (6, 0)."""
    canvas = Canvas("local_interconnect")
    canvas.pin("L", "L.li", "li", square(0, 0, 200))
    canvas.pin("L", "L.met1", "met1", square(6, 0))
    return canvas


def li_off_row():
    """Net L from an li pin on column 2 whose usable part starts 70 nm above row 2 and ends 240 nm short
    of row 3, to a met1 pin at (8, 3). Only the met2 track of column 2 reaches the li pin, through a via
    and an mcon 70 nm above the node at (2, 2)."""
    canvas = Canvas("li_off_row")
    x, y = node(2, 2)
    canvas.pin("L", "L.li", "li", db.Box(x - 200, y - 15, x + 200, y + 305))
    canvas.pin("L", "L.far", "met1", square(8, 3))
    return canvas


def narrow_met2():
    """Net M from a 140 nm met2 pin that ends 15 nm left of column 6, across row 1, to a met1 pin at
    (5, 6). Only the met1 track of row 1 reaches it, through a via 15 nm left of the node at (6, 1)."""
    canvas = Canvas("narrow_met2")
    x, y = node(6, 1)
    canvas.pin("M", "M.narrow", "met2", db.Box(x - 155, y - 40, x - 15, y + 280))
    canvas.pin("M", "M.far", "met1", square(5, 6))
    return canvas


def route_and_draw(canvas, order=None, columns=(0, 8), rows=(0, 8)):
    routing = canvas.router(columns, rows).route(canvas.nets(order))
    routing.draw()
    return routing


# LEGALITY CHECK
# Conductors are the merged li, met1 and met2 polygons, joined through each mcon and via cut. Every
# group of joined conductors must hold the pins of exactly one net, and each net's pins one group.

def region(layout, cell, layer):
    index = layout.find_layer(*tech.LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def legality_findings(layout, cell, terminals):
    """Shorts, opens, floating metal, stray cuts and met1 or met2 spacing under the kit minimum."""
    if not terminals:
        return ["no pins to check"]
    findings = []
    pieces = []
    for layer in CONDUCTORS:
        for polygon in region(layout, cell, layer).merged().each():
            pieces.append((layer, db.Region(polygon)))
    group = list(range(len(pieces)))

    def root(index):
        while group[index] != index:
            group[index] = group[group[index]]
            index = group[index]
        return index

    def touching(layer, shape):
        probe = db.Region(shape)
        return [index for index, (piece_layer, piece) in enumerate(pieces)
                if piece_layer == layer and not piece.interacting(probe).is_empty()]

    # Cuts
    for cut, (lower, upper) in CUTS.items():
        for polygon in region(layout, cell, cut).merged().each():
            below, above = touching(lower, polygon), touching(upper, polygon)
            if len(below) != 1 or len(above) != 1:
                findings.append(f"{cut} at {polygon.bbox()} lands on {len(below)} {lower} "
                                f"and {len(above)} {upper} shapes")
                continue
            group[root(above[0])] = root(below[0])

    # Pins
    nets_in_group = {}
    groups_of_net = {}
    for terminal in terminals:
        found = touching(terminal.layer, terminal.box)
        if not found:
            findings.append(f"pin {terminal.name} of net {terminal.net} touches no {terminal.layer} shape")
            continue
        owner = root(found[0])
        nets_in_group.setdefault(owner, set()).add(terminal.net)
        groups_of_net.setdefault(terminal.net, set()).add(owner)
    for owner, nets in sorted(nets_in_group.items()):
        if len(nets) > 1:
            findings.append(f"nets {', '.join(sorted(nets))} are shorted")
    for net, owners in sorted(groups_of_net.items()):
        if len(owners) > 1:
            findings.append(f"net {net} is open in {len(owners)} parts")
    for index, (layer, piece) in enumerate(pieces):
        if root(index) not in nets_in_group:
            findings.append(f"{layer} at {piece.bbox()} joins no pin")

    # Spacing
    for layer, space in SPACING.items():
        for pair in region(layout, cell, layer).merged().space_check(space).each():
            findings.append(f"{layer} space {pair.distance()} nm under {space} nm at {pair.bbox()}")
    return findings
