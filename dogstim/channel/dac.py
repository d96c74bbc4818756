from dataclasses import dataclass, field, replace

import klayout.db as db

from dogstim import technology as tech
from dogstim.centroid_array import CentroidArray, centroid_array
from dogstim.channel.block import STRAP, Block, Part, group, strap_landing, via_array
from dogstim.device import UnitDevice
from dogstim.layout import Pin, grid_floor
from dogstim.router import HALF, LANDING, PITCH
from dogstim.unit_sizing import unit_source

PORTS = ["VBN", "DREF", "VCN", "S0", "S0B", "S1", "S1B", "S2", "S2B", "S3", "S3B", "S4", "S4B", "CS", "VDDH", "VSS"]
BITS = 5
ARRAY_NETS = ["VBN"] + [f"D{bit}" for bit in range(BITS)] + ["DREF"]
CONTROL = [net for bit in range(BITS) for net in (f"S{bit}", f"S{bit}B")]

# Room between groups, which clears hvi.2a between their markers
GROUP_GAP = 1000


@dataclass(frozen=True)
class Dac:
    array: CentroidArray = field(default_factory=lambda: CentroidArray(unit_source()))
    steering: UnitDevice = UnitDevice("n", width=1.0, length=0.5, fingers=1, dummies=0)
    widest_steering_finger: float = 4.0
    dump: UnitDevice = UnitDevice("n", width=31.0, length=1.0, fingers=4, dummies=0, gate_side="right")


def steering_parts(params, prefix, drain, gate_suffix):
    """One device a bit, on the bit's drain net at its source, 2^k times the steering finger's W in all.
    Its fingers grow to the widest steering finger before their count grows, because every finger is a
    device of its own in simulation, and 62 one-micron fingers slowed code_sweep by a quarter."""
    parts = []
    for bit in range(BITS):
        total = params.steering.width * 2 ** bit
        width = min(total, params.widest_steering_finger)
        fingers = round(total / width)
        if abs(fingers * width - total) > 1e-9:
            raise tech.RuleError("widest_steering_finger", "bit weight",
                                 f"bit {bit}'s {total:g} um is no whole number of {width:g} um fingers")
        unit = replace(params.steering, width=width, fingers=fingers)
        parts.append(Part(f"{prefix}_{bit}", unit, drain, f"S{bit}{gate_suffix}", f"D{bit}"))
    return parts


def add_mirrored(block, placed, x, y):
    """Block.add with the group mirrored about the x axis, so that its drain bars face down."""
    if x % PITCH or y % PITCH:
        raise tech.RuleError("placement", "router grid", f"{placed.name} placed off the track grid")
    trans = db.Trans(0, True, x, y)
    block.top.insert(db.CellInstArray(placed.cell.cell_index(), trans))
    for number, pin in enumerate(placed.pins):
        block.terminal(pin.net, f"{placed.name}.{pin.net}.{number}", pin.layer, pin.box.transformed(trans))
    block.instances.extend(placed.instances)
    return trans


def row_of(value):
    return -(-value // PITCH)


def bar_landing(bar):
    """A via landing along a drain or source bar, widened to the strap width where the bar is shorter."""
    if bar.width() >= STRAP:
        return bar
    centre = grid_floor(bar.center().x)
    return db.Box(centre - STRAP // 2, bar.bottom, centre + STRAP // 2, bar.top)


class Straps:
    """Full-scale straps of one net: met2 drops from device bars to a met1 run, with vias at each landing."""

    def __init__(self, draw):
        self.draw = draw
        self.landings = []

    def land(self, box):
        via_array(self.draw, box)
        self.landings.append(box)
        return box

    def drop(self, bar, run_y):
        """A bar's landing, a met2 drop of strap width to the run at run_y, and the landing there."""
        landing = self.land(bar_landing(bar))
        x = grid_floor(bar.center().x)
        joint = self.land(strap_landing(x, run_y))
        self.draw.rect("met2", x - STRAP // 2, min(landing.bottom, joint.bottom), x + STRAP // 2,
                       max(landing.top, joint.top))
        return joint

    def run(self, y, left, right):
        half = STRAP // 2
        return self.draw.rect("met1", left - half, y - half, right + half, y + half)


def clear_of(box, column):
    """The gap from a box to the landing square of a grid column."""
    x = column * PITCH
    return max(box.left - (x + HALF), (x - HALF) - box.right)


def full_scale_port(block, net, column, row, width, height, layer):
    """A port pin larger than a landing square, centred on a grid node."""
    x, y = column * PITCH, row * PITCH
    box = db.Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)
    block.draw.box(layer, box)
    block.port_pins.append(Pin(net, layer, box))
    return box


def dac(params, name):
    """The unit array, the five steering pairs and the dump cascode, with CS and DUMP drawn as straps."""
    block = Block(name, PORTS)
    layout = block.layout
    draw = block.draw
    on_row = group(layout, f"{name}_on", steering_parts(params, "STON", "CS", ""))
    off_row = group(layout, f"{name}_off", steering_parts(params, "STOF", "DUMP", "B"))
    dump = group(layout, f"{name}_dump", [Part("DC", params.dump, "VDDH", "VCN", "DUMP")])

    # ARRAY
    # Hang the array below a grid row so that the VSS pin, a strap tall, ends at the top of the ring's
    # bottom side. A taller pin would come within m1.2 of the bottom row's source rail.
    array = centroid_array(params.array, "prim_cc_array")
    array_cell = layout.create_cell(array.name)
    array_cell.copy_tree(array.cell)
    ring_bottom = array.pin("VSS").box
    vss_row = 1
    array_y = vss_row * PITCH + STRAP // 2 - ring_bottom.top
    array_x = -array.bbox().left
    draw.place(array_cell, array_x, array_y)
    block.instances.extend(replace(item, name=f"ARRAY_{item.name}") for item in array.instances)
    array_box = array.bbox().moved(array_x, array_y)
    ring = ring_bottom.moved(array_x, array_y)

    # VSS PIN
    vss_column = row_of(ring.center().x) - 1
    half = min(vss_column * PITCH - ring.left, ring.right - vss_column * PITCH)
    full_scale_port(block, "VSS", vss_column, vss_row, 2 * grid_floor(half), STRAP, "met1")

    # Join the ring's top side for the router, since the array's own VSS pin is its bottom side
    ring_top = array.ring.top + array_y
    block.terminal("VSS", "array.VSS.top", "met1",
                   db.Box(ring.left, ring_top - ring.height(), ring.right, ring_top))

    # ESCAPES
    # The array's buses stand 490 nm apart, off the router's 460 nm pitch, so no track reaches two
    # neighbours. The outer buses turn outwards on met1 to a grid node one row above the bus beyond
    # them, so that each turn passes over buses that have already ended. The node is the router's
    # terminal for the net.
    pins = {net: array.pin(net).box.moved(array_x, array_y) for net in ARRAY_NETS}
    first_row = row_of(ring_top + tech.MET1_SPACE + HALF)
    middle = len(ARRAY_NETS) // 2
    reach = LANDING + tech.MET2_SPACE
    for index, net in enumerate(ARRAY_NETS):
        pin = pins[net]
        x = pin.center().x
        y = (first_row + min(index, len(ARRAY_NETS) - 1 - index)) * PITCH
        column = (x - reach) // PITCH if index <= middle else row_of(x + reach)
        draw.rect("met2", pin.left, pin.bottom, pin.right, y + HALF)
        draw.via_stack(x - HALF, y - HALF, x + HALF, y + HALF)
        draw.rect("met1", min(x, column * PITCH) - HALF, y - HALF, max(x, column * PITCH) + HALF, y + HALF)
        block.terminal(net, f"array.{net}", "met1",
                       db.Box(column * PITCH - HALF, y - HALF, column * PITCH + HALF, y + HALF))
    escape_top = (first_row + middle) * PITCH + HALF

    # DUMP RUN
    dump_y = grid_floor(escape_top + tech.MET1_SPACE + STRAP // 2)

    # OFF ROW
    # Mirrored, so that its drains face the dump run and its sources face the on row across the channel
    off_box = off_row.bbox()
    off_y = row_of(dump_y + STRAP // 2 + tech.MET1_SPACE + off_box.top) * PITCH
    off_trans = add_mirrored(block, off_row, 0, off_y)
    off_bars = [off_row.pin(f"STOF_{bit}", "D").transformed(off_trans) for bit in range(BITS)]
    off_top = off_box.transformed(off_trans).top

    # DUMP CASCODE
    # Beside the array and mirrored, so that its source bar faces the dump run
    dump_box = dump.bbox()
    dump_x = row_of(array_box.right + GROUP_GAP - dump_box.left) * PITCH
    dump_y_origin = (dump_y - STRAP // 2 - tech.MET1_SPACE + dump_box.bottom) // PITCH * PITCH
    dump_trans = add_mirrored(block, dump, dump_x, dump_y_origin)
    source_bar = dump.pin("DC", "S").transformed(dump_trans)
    drain_bar = dump.pin("DC", "D").transformed(dump_trans)
    dump_bottom = dump_box.transformed(dump_trans).bottom

    # DUMP STRAPS
    dump_straps = Straps(draw)
    joints = [dump_straps.drop(bar, dump_y) for bar in off_bars + [source_bar]]
    dump_straps.run(dump_y, min(joint.center().x for joint in joints), max(joint.center().x for joint in joints))

    # ON ROW
    on_box = on_row.bbox()
    on_y = row_of(off_top + GROUP_GAP - on_box.bottom) * PITCH
    block.add(on_row, 0, on_y)
    on_bars = [on_row.pin(f"STON_{bit}", "D").moved(0, on_y) for bit in range(BITS)]

    # CS STRAPS
    cs_row = row_of(on_y + on_box.top + tech.MET1_SPACE + STRAP // 2)
    cs_y = cs_row * PITCH
    cs_straps = Straps(draw)
    cs_joints = [cs_straps.drop(bar, cs_y) for bar in on_bars]
    cs_column = row_of(min(joint.center().x for joint in cs_joints))
    cs_straps.run(cs_y, cs_column * PITCH, max(joint.center().x for joint in cs_joints))
    full_scale_port(block, "CS", cs_column, cs_row, STRAP, STRAP, "met1")

    # VDDH STRAP
    vddh_landing = bar_landing(drain_bar)
    via_array(draw, vddh_landing)
    vddh_column = row_of(vddh_landing.center().x)
    vddh_row = (dump_bottom - STRAP) // PITCH
    vddh_box = full_scale_port(block, "VDDH", vddh_column, vddh_row, 2 * STRAP, STRAP, "met2")
    draw.rect("met2", vddh_column * PITCH - STRAP // 2, vddh_box.bottom, vddh_column * PITCH + STRAP // 2,
              vddh_landing.top)

    # CONTROL PORTS
    # On met2 over the CS run, in every third column that keeps m2.2 from the CS joints
    column = 1
    for net in CONTROL + ["VBN", "DREF", "VCN"]:
        while any(clear_of(joint, column) < tech.MET2_SPACE for joint in cs_joints):
            column += 1
        block.port(net, column, cs_row)
        column += 3

    block.route(["VCN"] + ARRAY_NETS + CONTROL + ["VSS"])
    generated = block.generated()
    generated.landings = {"CS": cs_straps.landings, "DUMP": dump_straps.landings}
    return generated
