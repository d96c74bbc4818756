from dataclasses import dataclass, field, replace

import klayout.db as db

from dogstim import technology as tech
from dogstim.device import UnitDevice, unit_device
from dogstim.guard_ring import GuardRing, draw_markers, draw_ring, draw_second_ring, inner_box
from dogstim.layout import Drawing, Generated, Pin, new_layout
from dogstim.router import HALF, PITCH, Router, Terminal

# FULL-SCALE WIRES
# A wire or landing that carries the channel's 248 uA is drawn by the cell code, never by the router.
# One via1 is rated about 0.29 mA, so such a landing takes at least two, and the wire is at least
# STRAP wide on met1 or met2.

STRAP = 1000
STRAP_VIAS = 2

# Room between devices of a group, which keeps a met2 track free over each gate pad
DEVICE_GAP = 1000

BODY = {"n": "VSS", "p": "VDDH"}


@dataclass(frozen=True)
class Part:
    """One schematic device, drawn as one unit device with a cell instance for each finger."""

    name: str
    unit: UnitDevice
    drain: str
    gate: str
    source: str

    @property
    def nets(self):
        return {"D": self.drain, "G": self.gate, "S": self.source}


@dataclass
class Placed:
    """A drawn group with the pins of its devices and rings, each under its net."""

    name: str
    cell: db.Cell
    pins: list
    instances: list
    parts: dict = field(default_factory=dict)

    def bbox(self):
        return self.cell.bbox()

    def pin(self, part, terminal):
        """A device's D, G or S pin in the group's coordinates."""
        device, dx = self.parts[part]
        return device.pin(terminal).box.moved(dx, 0)


def on_track(value):
    return -(-value // PITCH) * PITCH


def group(layout, name, parts, second=False, gap=DEVICE_GAP, ring_width=0.29):
    """Devices of one kind side by side in one guard ring, each gate pad centred on a met2 track, and
    a second ring of the other kind round the whole group if asked."""
    kinds = {part.unit.kind for part in parts}
    if len(kinds) != 1:
        raise tech.RuleError("parts", "guard ring", f"group {name} mixes device kinds {sorted(kinds)}")
    kind = kinds.pop()
    cell = layout.create_cell(name)
    draw = Drawing(layout, cell)
    body = BODY[kind]

    # DEVICES
    pins = []
    instances = []
    placed_parts = {}
    ndiff = db.Region()
    x = 0
    for part in parts:
        device = unit_device(part.unit, layout=layout)
        box = device.bbox()
        pad = device.pin("G").box.center().x
        dx = on_track(x - box.left + pad) - pad
        draw.place(device.cell, dx, 0)
        placed_parts[part.name] = (device, dx)
        for pin in device.pins:
            pins.append(Pin(part.nets[pin.net], pin.layer, pin.box.moved(dx, 0)))
        for item in device.instances:
            nets = part.nets
            instances.append(replace(item, name=f"{part.name}_{item.name}", drain=nets[item.drain],
                                     gate=nets[item.gate], source=nets[item.source], bulk=body))
        if kind == "n":
            ndiff.insert(device.diff.moved(dx, 0))
        x = dx + box.right + gap

    # RINGS
    ring = GuardRing("p" if kind == "n" else "n", width=ring_width)
    outer = draw_ring(draw, ring, inner_box(cell.bbox()))
    draw_markers(draw, ring, outer, ndiff=ndiff if kind == "n" else None)
    width = tech.to_nm(ring_width, "ring_width")
    pins.append(Pin(ring.net, "met1", db.Box(outer.left, outer.bottom, outer.right, outer.bottom + width)))
    pins.append(Pin(ring.net, "met1", db.Box(outer.left, outer.top - width, outer.right, outer.top)))
    if second:
        other = GuardRing(kind, width=ring_width)
        second_outer = draw_second_ring(draw, other, ring, outer)
        pins.append(Pin(other.net, "met1", db.Box(second_outer.left, second_outer.bottom,
                                                  second_outer.right, second_outer.bottom + width)))
        pins.append(Pin(other.net, "met1", db.Box(second_outer.left, second_outer.top - width,
                                                  second_outer.right, second_outer.top)))
    return Placed(name, cell, pins, instances, placed_parts)


class Block:
    """A block cell: placed groups, full-scale straps drawn by the caller, and the router for the rest."""

    def __init__(self, name, ports):
        self.name = name
        self.ports = list(ports)
        self.layout = new_layout()
        self.top = self.layout.create_cell(name)
        self.draw = Drawing(self.layout, self.top)
        self.terminals = {}
        self.instances = []
        self.port_pins = []
        self.routing = None

    def add(self, placed, x, y):
        """Place a group with its origin moved on the track grid, and file its pins as terminals."""
        if x % PITCH or y % PITCH:
            raise tech.RuleError("placement", "router grid", f"{placed.name} placed off the track grid")
        self.draw.place(placed.cell, x, y)
        for number, pin in enumerate(placed.pins):
            self.terminal(pin.net, f"{placed.name}.{pin.net}.{number}", pin.layer, pin.box.moved(x, y))
        self.instances.extend(placed.instances)
        return placed.bbox().moved(x, y)

    def terminal(self, net, name, layer, box):
        self.terminals.setdefault(net, []).append(Terminal(net, name, layer, box))

    def port(self, net, column, row, layer="met2", routed=True):
        """A port on the router's grid node, one landing square, labelled on its metal."""
        x, y = column * PITCH, row * PITCH
        box = db.Box(x - HALF, y - HALF, x + HALF, y + HALF)
        self.draw.rect(layer, box.left, box.bottom, box.right, box.top)
        self.port_pins.append(Pin(net, layer, box))
        if routed:
            self.terminal(net, f"port.{net}", layer, box)
        return box

    def route(self, order, margin=2 * PITCH):
        nets = [(net, self.terminals[net]) for net in order if net in self.terminals]
        area = self.top.bbox().enlarged(margin, margin)
        self.routing = Router(self.layout, self.top, area=area).route(nets)
        self.routing.draw(self.top)
        return self.routing

    def generated(self):
        missing = [net for net in self.ports if net not in {pin.net for pin in self.port_pins}]
        if missing:
            raise tech.RuleError("ports", "block", f"{self.name} has no pin for {', '.join(missing)}")
        generated = Generated(self.name, self.layout, self.top, self.ports)
        generated.pins = list(self.port_pins)
        for pin in self.port_pins:
            self.draw.port(pin.layer, pin.net, pin.box)
        generated.instances = list(self.instances)
        generated.routing = self.routing
        return generated


# STRAPS

def via_array(draw, box):
    """met1 to met2 through at least STRAP_VIAS vias inside the box, with both landings."""
    enclosure = max(tech.MET1_ENCLOSE_VIA, tech.MET2_ENCLOSE_VIA)
    draw.rect("met1", box.left, box.bottom, box.right, box.top)
    draw.rect("met2", box.left, box.bottom, box.right, box.top)
    cuts = draw.squares("via", box.left + enclosure, box.bottom + enclosure, box.right - enclosure,
                        box.top - enclosure, tech.VIA_SIZE, tech.VIA_SPACE)
    if len(cuts) < STRAP_VIAS:
        raise tech.RuleError("strap", "via rating", f"a full-scale landing at {box} holds {len(cuts)} via")
    return cuts


def strap_landing(x, y, width=STRAP):
    """A square landing of the strap width centred on a point."""
    half = width // 2
    return db.Box(x - half, y - half, x + half, y + half)


# PLACEMENT

ROW_GAP = 8 * PITCH
COLUMN_GAP = 4 * PITCH


def place_rows(block, rows, row_gap=ROW_GAP, column_gap=COLUMN_GAP, left=0, bottom=0):
    """Place groups in rows from the bottom up, each row from left to right, every origin on the grid.
    Return the placed outline of each group by name."""
    outlines = {}
    y = bottom
    for row in rows:
        x = left
        top = y
        for placed in row:
            box = placed.bbox()
            outline = block.add(placed, on_track(x - box.left), on_track(y - box.bottom))
            outlines[placed.name] = outline
            x = outline.right + column_gap
            top = max(top, outline.top)
        y = top + row_gap
    return outlines


def ports_on_row(block, nets, row, first_column, step=3):
    """Router-wired ports along one grid row."""
    for index, net in enumerate(nets):
        block.port(net, first_column + step * index, row)


# FULL-SCALE STRAPS

def strap_to_row(block, net, bars, row, pin=True):
    """Straps on met2 from device bars straight up or down to a grid row, joined there on met1, with the
    port pin over the first strap. Each landing on a bar is as tall as the bar and STRAP wide."""
    draw = block.draw
    y = row * PITCH
    half = STRAP // 2
    xs = []
    for bar in bars:
        x = round(bar.center().x / PITCH) * PITCH
        via_array(draw, db.Box(x - half, bar.bottom, x + half, bar.top))
        draw.rect("met2", x - half, min(bar.bottom, y - half), x + half, max(bar.top, y + half))
        via_array(draw, strap_landing(x, y))
        xs.append(x)
    if len(xs) > 1:
        draw.rect("met1", min(xs) - half, y - half, max(xs) + half, y + half)
    if pin:
        block.port_pins.append(Pin(net, "met2", strap_landing(xs[0], y)))
    return xs
