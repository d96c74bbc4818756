from dataclasses import dataclass, field

import klayout.db as db

from dogstim import technology as tech


@dataclass
class Pin:
    net: str
    layer: str
    box: db.Box


@dataclass
class Instance:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width_um: float
    length_um: float
    dummy: bool = False

    def line(self):
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.bulk} "
                f"{self.model} w={self.width_um:g} l={self.length_um:g}")


@dataclass
class Capacitor:
    name: str
    model: str
    top: str
    bottom: str
    width_um: float
    length_um: float

    def line(self):
        return f"X{self.name} {self.top} {self.bottom} {self.model} w={self.width_um:g} l={self.length_um:g}"


@dataclass
class Generated:
    """A drawn cell with its pins and the devices that its subcircuit holds."""

    name: str
    layout: db.Layout
    cell: db.Cell
    ports: list
    pins: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    diff: db.Box = None

    def pin(self, net):
        found = [pin for pin in self.pins if pin.net == net]
        if not found:
            raise KeyError(f"{self.name} has no pin {net}")
        return found[0]

    def bbox(self):
        return self.cell.bbox()

    def pin_at(self, net, x, y):
        return self.pin(net).box.moved(x, y)

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines.extend(device.line() for device in self.instances)
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU_UM
    return layout


class Drawing:
    """Thin wrapper that draws rectangles in nm on named kit layers."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def index(self, layer):
        number, datatype = tech.LAYERS[layer]
        return self.layout.layer(number, datatype)

    def rect(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"empty {layer} rectangle {left},{bottom},{right},{top}")
        box = db.Box(left, bottom, right, top)
        self.cell.shapes(self.index(layer)).insert(box)
        return box

    def box(self, layer, box):
        return self.rect(layer, box.left, box.bottom, box.right, box.top)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index(layer + "_label")).insert(db.Text(text, db.Trans(x, y)))

    def port(self, layer, net, box):
        self.rect(layer + "_pin", box.left, box.bottom, box.right, box.top)
        self.label(layer, net, box.center().x, box.center().y)

    def place(self, child, x=0, y=0):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))

    def squares(self, layer, left, bottom, right, top, size, space):
        """Fill a box with centred square cuts, as many as fit, and return them."""
        count_x = max(0, (right - left - size) // (size + space) + 1)
        count_y = max(0, (top - bottom - size) // (size + space) + 1)
        if count_x < 1 or count_y < 1:
            raise ValueError(f"no {layer} cut fits in {left},{bottom},{right},{top}")
        span_x = count_x * size + (count_x - 1) * space
        span_y = count_y * size + (count_y - 1) * space
        x0 = left + grid_floor((right - left - span_x) // 2)
        y0 = bottom + grid_floor((top - bottom - span_y) // 2)
        cuts = []
        for i in range(count_x):
            for j in range(count_y):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                cuts.append(self.rect(layer, x, y, x + size, y + size))
        return cuts

    def via_stack(self, left, bottom, right, top):
        """met1 to met2 through as many vias as fit, with both landings."""
        self.rect("met1", left, bottom, right, top)
        self.rect("met2", left, bottom, right, top)
        enclosure = max(tech.MET1_ENCLOSE_VIA, tech.MET2_ENCLOSE_VIA)
        self.squares("via", left + enclosure, bottom + enclosure, right - enclosure,
                     top - enclosure, tech.VIA_SIZE, tech.VIA_SPACE)


def grid_floor(value):
    return value // tech.GRID * tech.GRID


def grown(box, amount):
    return db.Box(box.left - amount, box.bottom - amount, box.right + amount, box.top + amount)


def layer_region(generated, layer):
    number, datatype = tech.LAYERS[layer]
    index = generated.layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(generated.cell.begin_shapes_rec(index)).merged()


def write_gds(generated, path):
    generated.layout.write(str(path))
