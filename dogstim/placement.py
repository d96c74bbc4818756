import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from dogstim import technology as tech

# CONNECTIVITY
# Source and drain ("sd") are diffusion less poly, so a gate never joins its own source to its drain.

DRAWN = ["diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2"]
CONNECTIONS = [
    ("sd", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li"),
    ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
]
LABELLED = ["li", "met1", "met2"]
MARKERS = ["nsdm", "psdm", "nwell", "hvi"]

ELECTRODES = ["ELEC", "REF"]
TOLERANCE_DBU = 1
OWN_RING = {"NMOS": "P+", "PMOS": "N+"}


class PlacementError(Exception):
    """A cell or configuration that cannot be checked, which fails the check."""


@dataclass
class Ring:
    kind: str
    tap: db.Region
    hole: db.Region
    metal_closed: bool


@dataclass
class Device:
    diffusion: db.Region
    kind: str
    slot: tuple
    electrode: str = None

    def position(self):
        return micrometres(self.diffusion.bbox().center())


@dataclass
class Result:
    cell: str
    devices: int = 0
    findings: list = field(default_factory=list)
    centre: tuple = None
    centroids: dict = field(default_factory=dict)
    offsets: dict = field(default_factory=dict)
    core: dict = field(default_factory=dict)

    @property
    def passed(self):
        return not self.findings


# READING

def read_cell(path, name):
    """The cell's flattened layout with its own connectivity, or PlacementError."""
    path = Path(path)
    if not path.is_file():
        raise PlacementError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = " ".join(str(error).split())
        raise PlacementError(f"cannot read {path}: {reason}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PlacementError(f"{path} holds {len(tops)} top cells, expected one")
    if tops[0].name != name:
        raise PlacementError(f"{path} holds top cell {tops[0].name}, not {name}")
    if abs(layout.dbu - tech.DBU_UM) > 1e-12:
        raise PlacementError(f"{path} has a database unit of {layout.dbu} um, expected {tech.DBU_UM} um")
    tops[0].flatten(True)
    return Connectivity(layout, tops[0])


class Connectivity:
    """Nets, gates, devices and rings of one flattened cell, found from its geometry alone."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top

        # NETS
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {name: self.extractor.make_polygon_layer(self.index(name), name) for name in DRAWN}
        self.layers["sd"] = self.layers["diff"] - self.layers["poly"]
        self.extractor.register(self.layers["sd"], "sd")
        for name in self.layers:
            if name != "diff":
                self.extractor.connect(self.layers[name])
        for first, second in CONNECTIONS:
            self.extractor.connect(self.layers[first], self.layers[second])
        self.extractor.extract_netlist()

        # GATES
        markers = {name: self.region(name) for name in MARKERS}
        self.gates = self.layers["poly"] & self.layers["diff"]
        self.thick_gates = self.gates.overlapping(markers["hvi"])

        # DEVICES
        # A unit's fingers share one diffusion, so the device and its slot are that diffusion's.
        self.devices = []
        found = self.layers["diff"].merged().overlapping(self.thick_gates).each()
        for polygon in sorted(found, key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
            diffusion = db.Region(polygon)
            slot = gate_centre(self.thick_gates & diffusion)
            self.devices.append(Device(diffusion, device_kind(diffusion, markers), slot))

        # RINGS
        # Keep each tap polygon with its holes and the loops of the met1 over it.
        tap = self.layers["tap"].merged()
        met1 = self.layers["met1"].merged()
        taps = {
            "P+": ((tap & markers["psdm"]) - markers["nwell"]).merged(),
            "N+": (tap & markers["nsdm"] & markers["nwell"]).merged(),
        }
        self.taps = []
        for kind, region in taps.items():
            for polygon in region.each():
                if polygon.holes():
                    outline = db.Region(polygon)
                    loops = [loop for metal in (met1 & outline).each() for loop in holes(metal)]
                    self.taps.append((kind, outline, holes(polygon), loops))
        self.labels = self.read_labels()

    def index(self, name):
        return self.layout.layer(*tech.LAYERS[name])

    def region(self, name):
        return db.Region(self.top.begin_shapes_rec(self.index(name))).merged()

    def read_labels(self):
        labels = {}
        for layer in LABELLED:
            for shape in self.top.shapes(self.index(layer + "_label")).each():
                if shape.is_text():
                    point = db.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
                    labels.setdefault(shape.text.string, []).append((layer, point))
        return labels

    # NETS BY LABEL

    def nets_named(self, name):
        """The distinct nets that labels of this name sit on, and the labels that sit on nothing."""
        nets = {}
        stray = []
        for layer, point in self.labels.get(name, []):
            net = self.extractor.probe_net(self.layers[layer], point)
            if net is None:
                stray.append(f"label {name} at {micrometres(point)} sits on no {layer} shape")
            else:
                nets[net.cluster_id] = net
        return list(nets.values()), stray

    def gates_on(self, nets):
        """Gates whose source or drain diffusion belongs to one of the nets."""
        terminals = db.Region()
        for net in nets:
            terminals += self.extractor.shapes_of_net(net, self.layers["sd"], True)
        return self.gates.interacting(terminals)

    # RINGS AROUND A DEVICE

    def rings_around(self, diffusion):
        """Every tap ring of either type that holds the diffusion, and whether its met1 closes too."""
        rings = []
        for kind, outline, openings, loops in self.taps:
            for hole in openings:
                if encloses(hole, diffusion):
                    closed = any(encloses(loop, diffusion) for loop in loops)
                    rings.append(Ring(kind, outline, hole, closed))
        return rings


def device_kind(diffusion, markers):
    if (diffusion - markers["nsdm"]).is_empty() and (diffusion & markers["nwell"]).is_empty():
        return "NMOS"
    if (diffusion - markers["psdm"]).is_empty() and (diffusion - markers["nwell"]).is_empty():
        return "PMOS"
    return None


def holes(polygon):
    return [db.Region(db.Polygon(list(polygon.each_point_hole(number)))) for number in range(polygon.holes())]


def encloses(hole, shapes):
    return (shapes - hole).is_empty()


def micrometres(point):
    return f"({point.x * tech.DBU_UM:.3f}, {point.y * tech.DBU_UM:.3f}) um"


def slot_text(slot):
    x, y = slot
    return f"({float(x) * tech.DBU_UM:.3f}, {float(y) * tech.DBU_UM:.3f}) um"


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def dbu_text(value):
    text = f"{float(value):+.3f}".rstrip("0").rstrip(".")
    return "+0" if text in ("+0", "-0") else text


# LABELLED NETS

def labelled_net(cell, name, result):
    """The one net that the labels of this name sit on, or None once the finding is noted."""
    labelled, stray = cell.nets_named(name)
    result.findings.extend(stray)
    if not labelled:
        if not stray:
            result.findings.append(f"net {name} has no label")
        return None
    if len(labelled) > 1:
        result.findings.append(f"label {name} names {len(labelled)} unconnected nets")
        return None
    return labelled


# CENTROIDS

def gate_centre(shape):
    box = shape.bbox()
    return Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2)


def check_centroids(cell, nets, result):
    if cell.thick_gates.is_empty():
        result.findings.append("no thick-oxide gate to take the array centre from")
        return
    box = cell.thick_gates.bbox()
    centre = (Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2))
    result.centre = centre

    off = []
    for name in nets:
        labelled = labelled_net(cell, name, result)
        if labelled is None:
            continue
        centres = [gate_centre(polygon) for polygon in cell.gates_on(labelled).each()]
        if not centres:
            result.findings.append(f"net {name} reaches no device")
            continue
        centroid = (sum(x for x, _ in centres) / len(centres), sum(y for _, y in centres) / len(centres))
        offset = (centroid[0] - centre[0], centroid[1] - centre[1])
        result.centroids[name] = centroid
        result.offsets[name] = offset
        if abs(offset[0]) > TOLERANCE_DBU or abs(offset[1]) > TOLERANCE_DBU:
            off.append((-(offset[0] ** 2 + offset[1] ** 2), name, offset))

    # Worst first, so that a fault entry can match the first line
    for _, name, (dx, dy) in sorted(off):
        distance = math.hypot(dx, dy)
        result.findings.append(f"centroid of {name} lies {distance:.1f} dbu from the array centre, "
                               f"at dx {dbu_text(dx)} dy {dbu_text(dy)} dbu")


# CORE
# The outer ring is the first and last occupied column and row of device slots. Slot centres closer
# than the narrowest device's diffusion share a column or row. A unit nudged a few dbu off the edge line
# then still counts as on it, and the columns of a grid stay apart because their diffusions sit side by
# side without overlap.

def edge_lines(centres, reach):
    """The centres on the first or the last line, where lines are runs of centres closer than reach."""
    ordered = sorted(set(centres))
    lines = [[ordered[0]]]
    for value in ordered[1:]:
        if value - lines[-1][-1] < reach:
            lines[-1].append(value)
        else:
            lines.append([value])
    return set(lines[0]) | set(lines[-1])


def check_core(cell, nets, result):
    if not cell.devices:
        result.findings.append("no thick-oxide device to take the slot grid from")
        return
    boxes = [device.diffusion.bbox() for device in cell.devices]
    edge_x = edge_lines([device.slot[0] for device in cell.devices], min(box.width() for box in boxes))
    edge_y = edge_lines([device.slot[1] for device in cell.devices], min(box.height() for box in boxes))

    for name in nets:
        labelled = labelled_net(cell, name, result)
        if labelled is None:
            continue
        gates = cell.gates_on(labelled)
        units = [device for device in cell.devices if not gates.overlapping(device.diffusion).is_empty()]
        if not units:
            missing = "no thick-oxide device" if not gates.is_empty() else "no device"
            result.findings.append(f"net {name} reaches {missing}")
            continue
        result.core[name] = len(units)
        for device in units:
            x, y = device.slot
            if x in edge_x or y in edge_y:
                result.findings.append(f"{name} has a unit in the outer ring of slots, at {slot_text(device.slot)}")


# RINGS

def check_rings(cell, electrodes, result):
    for name in electrodes:
        labelled, stray = cell.nets_named(name)
        result.findings.extend(stray)
        if not labelled:
            continue
        gates = cell.gates_on(labelled)
        for device in cell.devices:
            if device.electrode is None and not gates.overlapping(device.diffusion).is_empty():
                device.electrode = name

    for device in cell.devices:
        if device.kind is None:
            result.findings.append(f"thick-oxide device at {device.position()} is neither NMOS "
                                   f"(nsdm, no nwell) nor PMOS (psdm inside nwell)")
            continue
        own = OWN_RING[device.kind]
        rings = cell.rings_around(device.diffusion)
        closed = [ring for ring in rings if ring.metal_closed]
        inner = [ring for ring in closed if ring.kind == own]
        if not inner:
            if any(ring.kind == own for ring in rings):
                reason = "the met1 over its tap is open"
            else:
                reason = "its tap is open or missing"
            result.findings.append(f"{device.kind} at {device.position()} has no closed {own} guard ring, {reason}")
            continue
        if device.electrode is None:
            continue
        nested = any(outer is not ring and encloses(outer.hole, ring.tap) for ring in inner for outer in closed)
        if not nested:
            result.findings.append(f"{device.kind} at {device.position()} on {device.electrode} has no second "
                                   f"closed ring around its {own} guard ring")


# CELLS

def check_cell(name, path, centroid_nets=(), electrodes=ELECTRODES, core_nets=()):
    result = Result(name)
    try:
        cell = read_cell(path, name)
        result.devices = len(cell.devices)
        if centroid_nets:
            check_centroids(cell, centroid_nets, result)
        if core_nets:
            check_core(cell, core_nets, result)
        check_rings(cell, electrodes, result)
    except PlacementError as error:
        result.findings.append(str(error))
    except Exception as error:
        # A crash of the check on one cell fails that cell and lets the others run
        result.findings.append(f"check stopped with {type(error).__name__}: {error}")
    return result


def library(config):
    """The cells of the configuration's [library] table and the path of each one's GDS."""
    config = Path(config)
    try:
        with open(config, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise PlacementError(f"cannot open {config}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise PlacementError(f"cannot parse {config}: {error}") from None
    section = table.get("library")
    if not isinstance(section, dict):
        raise PlacementError(f"{config} has no [library] table")
    cells = section.get("cells")
    pattern = section.get("layout")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) for cell in cells):
        raise PlacementError(f"{config}: [library] cells is not a list of cell names")
    if not isinstance(pattern, str) or "{cell}" not in pattern:
        raise PlacementError(f"{config}: [library] layout is not a path pattern with {{cell}}")
    return {cell: Path(pattern.format(cell=cell)) for cell in cells}


def net_groups(option, values, cells):
    groups = {}
    for value in values:
        cell, equals, nets = value.partition("=")
        names = [net.strip() for net in nets.split(",")]
        if not equals or not cell or not all(names):
            raise PlacementError(f"{option} {value} is not CELL=NET,NET,...")
        if cell not in cells:
            raise PlacementError(f"{option} names {cell}, which the library does not list")
        groups.setdefault(cell, []).extend(names)
    return groups


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dogstim.placement")
    parser.add_argument("config")
    parser.add_argument("--centroid", action="append", default=[], metavar="CELL=NET,NET,...")
    parser.add_argument("--core", action="append", default=[], metavar="CELL=NET,NET,...")
    parser.add_argument("--electrode", action="append", metavar="NET")
    args = parser.parse_args(argv)
    electrodes = args.electrode or ELECTRODES

    try:
        cells = library(args.config)
        groups = net_groups("--centroid", args.centroid, cells)
        cores = net_groups("--core", args.core, cells)
    except PlacementError as error:
        print(error)
        print("PLACEMENT FAIL")
        return 1

    failed = False
    for name, path in cells.items():
        result = check_cell(name, path, groups.get(name, ()), electrodes, cores.get(name, ()))
        if result.passed:
            counts = [plural(result.devices, "thick-oxide device")]
            if result.offsets:
                counts.append(f"{plural(len(result.offsets), 'centroid')} within {TOLERANCE_DBU} dbu")
            if result.core:
                counts.append(f"{plural(len(result.core), 'core net')} clear of the outer ring")
            print(f"{name}: PASS, {', '.join(counts)}")
        else:
            failed = True
            print(f"{name}: FAIL, {plural(len(result.findings), 'finding')}")
            for finding in result.findings:
                print(f"{name}: {finding}")
    print("PLACEMENT FAIL" if failed else "PLACEMENT PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
