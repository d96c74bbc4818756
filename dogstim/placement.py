import argparse
import math
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from dogstim import technology as tech
from dogstim.device import record_of

# CONNECTIVITY
# Source and drain ("sd") are diffusion less poly, so a gate never joins its own source to its drain.
# A via3 inside capm lands on the MIM top plate and one outside it on met3. capm never joins the met3
# below it, because the dielectric lies between them.

DRAWN = ["diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4",
         "capm"]
CONNECTIONS = [
    ("sd", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li"),
    ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
    ("met2", "via2"), ("via2", "met3"),
    ("via3_on_capm", "capm"), ("via3_on_capm", "met4"),
    ("via3_on_met3", "met3"), ("via3_on_met3", "met4"),
]
UNCONNECTED = ["diff", "via3"]
LABELLED = ["li", "met1", "met2", "met3", "met4"]
MARKERS = ["nsdm", "psdm", "nwell", "hvi"]

# Nets that leave the chip. VSSR and VDDHR are the return switches' source straps, joined to VSS and VDDH
# only at the pads.
ELECTRODES = ["ELEC", "REF", "VSSR", "VDDHR"]
TOLERANCE_DBU = 1
OWN_RING = {"NMOS": "P+", "PMOS": "N+"}
OTHER_RING = {"P+": "N+", "N+": "P+"}
THICK_OXIDE = "thick-oxide"
MIM = "MIM"


class PlacementError(Exception):
    """A cell or configuration that cannot be checked, which fails the check."""


@dataclass
class Ring:
    kind: str
    tap: db.Region
    hole: db.Region
    metal_closed: bool


@dataclass
class Record:
    """A unit device cell placed in the layout, its parameters read back from the cell's name."""

    name: str
    params: object
    trans: db.ICplxTrans
    diffusion: db.Box


@dataclass
class Device:
    diffusion: db.Region
    kind: str
    slot: tuple
    electrode: str = None

    def position(self):
        return micrometres(self.diffusion.bbox().center())


@dataclass
class Array:
    """The units of one kind in a cell, the centre that bits are judged against, and the slot lines."""

    kind: str
    centre: tuple
    columns: list
    rows: list
    pitch: tuple

    def slots_next_to_centre(self):
        """Slot positions within one pitch of the centre in x and in y, the centre slot included."""
        near_x = near_lines(self.columns, self.centre[0], self.pitch[0])
        near_y = near_lines(self.rows, self.centre[1], self.pitch[1])
        return [(x, y) for x in near_x for y in near_y]


@dataclass
class Result:
    cell: str
    devices: int = 0
    mim_units: int = 0
    dummied: int = 0
    findings: list = field(default_factory=list)
    centres: dict = field(default_factory=dict)
    centroids: dict = field(default_factory=dict)
    offsets: dict = field(default_factory=dict)
    beside: dict = field(default_factory=dict)
    core: dict = field(default_factory=dict)

    @property
    def passed(self):
        return not self.findings

    @property
    def centre(self):
        """The array centre when the nets were judged against one kind of array only."""
        return next(iter(self.centres.values())) if len(self.centres) == 1 else None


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
    records = unit_records(layout, tops[0])
    tops[0].flatten(True)
    return Connectivity(layout, tops[0], records)


def unit_records(layout, top):
    """Every placed unit device cell, with its diffusion box in the top cell's coordinates."""
    diff = layout.layer(*tech.LAYERS["diff"])
    records = []
    found = db.RecursiveInstanceIterator(layout, top)
    while not found.at_end():
        cell = found.inst_cell()
        params = record_of(cell.name)
        if params is not None:
            trans = found.trans() * found.inst_trans()
            records.append(Record(cell.name, params, trans, cell.bbox_per_layer(diff).transformed(trans)))
        found.next()
    return records


class Connectivity:
    """Nets, gates, devices and rings of one flattened cell, found from its geometry alone."""

    def __init__(self, layout, top, records=()):
        self.layout = layout
        self.top = top
        self.records = list(records)

        # NETS
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {name: self.extractor.make_polygon_layer(self.index(name), name) for name in DRAWN}
        self.layers["sd"] = self.layers["diff"] - self.layers["poly"]
        self.layers["via3_on_capm"] = self.layers["via3"] & self.layers["capm"]
        self.layers["via3_on_met3"] = self.layers["via3"] - self.layers["capm"]
        for name in ("sd", "via3_on_capm", "via3_on_met3"):
            self.extractor.register(self.layers[name], name)
        for name in self.layers:
            if name not in UNCONNECTED:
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

        # MIM UNITS
        self.capacitors = self.layers["capm"].merged()
        self.mim_units = sorted(self.capacitors.each(),
                                key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))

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

    def net_of(self, layer, polygon):
        """The net of a rectangle's centre on a layer, or None where nothing connects there."""
        net = self.extractor.probe_net(self.layers[layer], polygon.bbox().center())
        return None if net is None else net.cluster_id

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

    def mim_units_on(self, nets):
        """MIM units whose bottom plate, the met3 under the capm, belongs to one of the nets."""
        plates = db.Region()
        for net in nets:
            plates += self.extractor.shapes_of_net(net, self.layers["met3"], True)
        return list(self.capacitors.overlapping(plates).each())

    # ARRAYS

    def array(self, kind):
        """The thick-oxide or MIM array of the cell, or None if the cell has no unit of that kind."""
        if kind == MIM:
            boxes = [polygon.bbox() for polygon in self.mim_units]
            slots = [box_centre(box) for box in boxes]
            outline = self.capacitors.bbox()
        else:
            boxes = [device.diffusion.bbox() for device in self.devices]
            slots = [device.slot for device in self.devices]
            outline = self.thick_gates.bbox()
        if not boxes:
            return None
        reach = (min(box.width() for box in boxes), min(box.height() for box in boxes))
        columns = slot_lines([x for x, _ in slots], reach[0])
        rows = slot_lines([y for _, y in slots], reach[1])
        return Array(kind, box_centre(outline), columns, rows, (smallest_step(columns), smallest_step(rows)))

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
    return box_centre(shape.bbox())


def box_centre(box):
    return Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2)


def within_tolerance(offset):
    return abs(offset[0]) <= TOLERANCE_DBU and abs(offset[1]) <= TOLERANCE_DBU


def difference(point, origin):
    return point[0] - origin[0], point[1] - origin[1]


def distance_squared(offset):
    return offset[0] ** 2 + offset[1] ** 2


def units_of(cell, name, labelled, arrays, result):
    """The array that the net's units belong to, their centres and their count, or None once noted."""
    gates = cell.gates_on(labelled)
    capacitors = cell.mim_units_on(labelled)
    if not gates.is_empty() and capacitors:
        result.findings.append(f"net {name} reaches both transistors and MIM units")
        return None
    if gates.is_empty() and not capacitors:
        result.findings.append(f"net {name} reaches no device")
        return None

    kind = MIM if capacitors else THICK_OXIDE
    if kind not in arrays:
        arrays[kind] = cell.array(kind)
        if arrays[kind] is None:
            result.findings.append("no thick-oxide gate to take the array centre from")
    if arrays[kind] is None:
        return None

    if kind == MIM:
        return arrays[kind], [box_centre(polygon.bbox()) for polygon in capacitors], len(capacitors)
    units = sum(1 for device in cell.devices if not gates.overlapping(device.diffusion).is_empty())
    return arrays[kind], [gate_centre(polygon) for polygon in gates.each()], units


def check_centroids(cell, nets, result):
    arrays = {}
    off = []
    for name in nets:
        labelled = labelled_net(cell, name, result)
        if labelled is None:
            continue
        found = units_of(cell, name, labelled, arrays, result)
        if found is None:
            continue
        array, centres, units = found
        result.centres[array.kind] = array.centre
        centroid = (sum(x for x, _ in centres) / len(centres), sum(y for _, y in centres) / len(centres))
        offset = difference(centroid, array.centre)
        result.centroids[name] = centroid
        result.offsets[name] = offset

        # A bit of one unit cannot sit on the centre of an array with an even number of slots a side,
        # so it may take any slot next to the centre, to within the same 1 dbu. On the centre slot itself
        # it keeps the centroid rule and its message.
        miss = offset
        beside = None
        if units == 1:
            slots = array.slots_next_to_centre()
            nearest = min(slots, key=lambda slot: distance_squared(difference(centroid, slot)), default=None)
            if nearest is not None and not within_tolerance(difference(nearest, array.centre)):
                beside = nearest
                miss = difference(centroid, nearest)
        if within_tolerance(miss):
            if beside is not None:
                result.beside[name] = beside
            continue
        off.append((-distance_squared(miss), name, offset, beside is not None, miss))

    # Worst first, so that a fault entry can match the first line
    for _, name, (dx, dy), slotted, miss in sorted(off):
        distance = math.hypot(dx, dy)
        if slotted:
            result.findings.append(f"{name} sits {distance:.1f} dbu from the array centre, at dx {dbu_text(dx)} "
                                   f"dy {dbu_text(dy)} dbu, which is {math.hypot(*miss):.1f} dbu from the "
                                   f"nearest slot next to it")
        else:
            result.findings.append(f"centroid of {name} lies {distance:.1f} dbu from the array centre, "
                                   f"at dx {dbu_text(dx)} dy {dbu_text(dy)} dbu")


# CORE
# The outer ring is the first and last occupied column and row of device slots. Slot centres closer
# than the narrowest device's diffusion share a column or row. A unit nudged a few dbu off the edge line
# then still counts as on it, and the columns of a grid stay apart because their diffusions sit side by
# side without overlap.

def runs(centres, reach):
    """The sorted centres in runs, where neighbours within a run lie closer than reach."""
    ordered = sorted(centres)
    found = [[ordered[0]]]
    for value in ordered[1:]:
        if value - found[-1][-1] < reach:
            found[-1].append(value)
        else:
            found.append([value])
    return found


def edge_lines(centres, reach):
    """The centres on the first or the last line, where lines are runs of centres closer than reach."""
    lines = runs(centres, reach)
    return set(lines[0]) | set(lines[-1])


def slot_lines(centres, reach):
    """One position for each line of slots, the one that most of its units share."""
    # Take the commonest position rather than the mean, so that one nudged unit moves neither its own
    # line nor the pitch
    return [Counter(line).most_common(1)[0][0] for line in runs(centres, reach)]


def smallest_step(lines):
    return min((second - first for first, second in zip(lines, lines[1:])), default=None)


def near_lines(lines, centre, pitch):
    limit = (pitch or 0) + TOLERANCE_DBU
    return [line for line in lines if abs(line - centre) <= limit]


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

        # Require the other type, because only that ring collects the carriers that an electrode pulled
        # past a rail injects
        other = OTHER_RING[own]
        nested = any(outer.kind == other and encloses(outer.hole, ring.tap) for ring in inner for outer in closed)
        if not nested:
            result.findings.append(f"{device.kind} at {device.position()} on {device.electrode} has no second "
                                   f"closed {other} ring around its {own} guard ring")


# DUMMY GATES
# A dummy is a gate over diffusion whose poly is one net with the diffusion on both its sides, so a
# real finger never counts, whatever its gate is tied to. Ends are those of the unit cell as drawn.

def check_dummies(cell, result):
    for device in cell.devices:
        records = [record for record in cell.records
                   if not device.diffusion.interacting(db.Region(record.diffusion)).is_empty()]
        if len(records) != 1:
            result.findings.append(f"thick-oxide device at {device.position()} lies in {len(records)} unit device "
                                   f"cells, so its dummy gates cannot be judged")
            continue
        record = records[0]
        dummies = record.params.dummies
        if not dummies:
            continue

        # FINGER ROW
        back = record.trans.inverted()
        gates = sorted(cell.gates.interacting(device.diffusion).each(),
                       key=lambda gate: (back * gate.bbox().center()).x)
        strips = cell.layers["sd"] & device.diffusion
        ties = [is_dummy(cell, gate, strips) for gate in gates]
        expected = record.params.fingers + 2 * dummies
        label = f"{device.kind} {record.name} at {device.position()}"
        for end, outermost in (("left", ties[:dummies]), ("right", ties[::-1][:dummies])):
            missing = dummies - sum(outermost)
            if missing:
                result.findings.append(f"{label} lacks {plural(missing, 'dummy gate')} at its {end} end")
        if len(gates) != expected:
            result.findings.append(f"{label} has {plural(len(gates), 'gate')} over its diffusion, where its record "
                                   f"gives {plural(record.params.fingers, 'finger')} and "
                                   f"{plural(dummies, 'dummy gate')} at each end")
        elif all(ties[:dummies] + ties[::-1][:dummies]):
            result.dummied += 1


def is_dummy(cell, gate, strips):
    poly = cell.net_of("poly", gate)
    sides = [cell.net_of("sd", strip) for strip in strips.interacting(db.Region(gate)).each()]
    return poly is not None and bool(sides) and all(side == poly for side in sides)


# CELLS

def check_cell(name, path, centroid_nets=(), electrodes=ELECTRODES, core_nets=()):
    result = Result(name)
    try:
        cell = read_cell(path, name)
        result.devices = len(cell.devices)
        result.mim_units = len(cell.mim_units)
        if centroid_nets:
            check_centroids(cell, centroid_nets, result)
        if core_nets:
            check_core(cell, core_nets, result)
        check_rings(cell, electrodes, result)
        check_dummies(cell, result)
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
            if result.dummied:
                counts.append(f"{result.dummied} with dummy gates at both ends")
            if result.mim_units:
                counts.append(plural(result.mim_units, "MIM unit"))
            centred = len(result.offsets) - len(result.beside)
            if centred:
                counts.append(f"{plural(centred, 'centroid')} within {TOLERANCE_DBU} dbu")
            if result.beside:
                counts.append(f"{plural(len(result.beside), 'one-unit bit')} in a slot next to the centre")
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
