from dogstim.channel.block import COLUMN_GAP, Block, Part, group, place_rows, ports_on_row, strap_to_row
from dogstim.device import UnitDevice
from dogstim.router import PITCH

PORTS = ["SRCB", "SINK", "REF", "VDDH", "VDDHR", "VSS", "VSSR"]
NET_ORDER = ["NG", "PG", "NGI", "NGN", "PGI", "PGN", "LOOFF", "HION", "NOR_MID", "NAND_MID",
             "OFF_SENSE", "OFF_SENSE_B", "OFF_MID", "ON_SENSE", "ON_SENSE_B", "ON_MID", "SRCB", "SINK",
             "VSS", "VDDH"]


def nmos(width, length=0.5, fingers=1):
    return UnitDevice("n", width=width, length=length, fingers=fingers, dummies=0)


def pmos(width, length=0.5, fingers=1):
    return UnitDevice("p", width=width, length=length, fingers=fingers, dummies=0)


def inverter(name, source, output):
    return (Part(f"{name}_N", nmos(1), output, source, "VSS"), Part(f"{name}_P", pmos(2), output, source, "VDDH"))


# DEVICES
# Break-before-make: the NMOS return turns on only once the PMOS return reads off, and the PMOS return
# only once the NMOS return does. Each sense replicates its switch at twice the width against a weak
# load of two long devices in series, so that it reports the switch on until it carries about 1 uA.

NOR = (
    Part("NOR_NA", nmos(1), "NGI", "SRCB", "VSS"),
    Part("NOR_NB", nmos(1), "NGI", "HION", "VSS"),
    Part("NOR_PA", pmos(4), "NOR_MID", "SRCB", "VDDH"),
    Part("NOR_PB", pmos(4), "NGI", "HION", "NOR_MID"),
)
NAND = (
    Part("NAND_NA", nmos(2), "PGI", "SINK", "NAND_MID"),
    Part("NAND_NB", nmos(2), "NAND_MID", "LOOFF", "VSS"),
    Part("NAND_PA", pmos(2), "PGI", "SINK", "VDDH"),
    Part("NAND_PB", pmos(2), "PGI", "LOOFF", "VDDH"),
)
BUFFERS = inverter("NGB", "NGI", "NGN") + inverter("PGB", "PGI", "PGN")
DRIVERS = (
    Part("NGD_N", nmos(5, fingers=2), "NG", "NGN", "VSS"),
    Part("NGD_P", pmos(5, fingers=4), "NG", "NGN", "VDDH"),
    Part("PGD_N", nmos(5, fingers=2), "PG", "PGN", "VSS"),
    Part("PGD_P", pmos(5, fingers=4), "PG", "PGN", "VDDH"),
)
OFF_SENSE = (
    Part("OFF_SENSE", nmos(5, fingers=8), "OFF_SENSE", "NG", "VSS"),
    Part("OFF_LOAD1", pmos(0.42, 20), "OFF_SENSE", "VSS", "OFF_MID"),
    Part("OFF_LOAD2", pmos(0.42, 20), "OFF_MID", "VSS", "VDDH"),
) + inverter("OFF_B1", "OFF_SENSE", "OFF_SENSE_B") + inverter("OFF_B2", "OFF_SENSE_B", "LOOFF")
ON_SENSE = (
    Part("ON_SENSE", pmos(7.5, fingers=16), "ON_SENSE", "PG", "VDDH"),
    Part("ON_LOAD1", nmos(0.42, 20), "ON_SENSE", "VDDH", "ON_MID"),
    Part("ON_LOAD2", nmos(0.42, 20), "ON_MID", "VDDH", "VSS"),
) + inverter("ON_B1", "ON_SENSE", "ON_SENSE_B") + inverter("ON_B2", "ON_SENSE_B", "HION")

# The return switches' sources are their own pins, VDDHR and VSSR, with their bodies on VDDH and VSS
RETURN_HIGH = Part("RH", pmos(15, fingers=4), "REF", "PG", "VDDHR")
RETURN_LOW = Part("RL", nmos(10, fingers=2), "REF", "NG", "VSSR")

LOGIC = NOR + NAND + BUFFERS + DRIVERS + OFF_SENSE + ON_SENSE


def kind_of(parts, kind):
    return [part for part in parts if part.unit.kind == kind]


def return_switches(name):
    """Both REF return switches in their second rings, with the break-before-make gates, the senses
    and the drivers."""
    block = Block(name, PORTS)
    layout = block.layout
    short = [part for part in LOGIC if part.unit.length < 20]
    loads = [part for part in LOGIC if part.unit.length >= 20]
    rows = [
        [group(layout, f"{name}_nmos", kind_of(short, "n"))],
        [group(layout, f"{name}_pmos", kind_of(short, "p"))],
        [group(layout, f"{name}_nmos_loads", kind_of(loads, "n"))],
        [group(layout, f"{name}_pmos_loads", kind_of(loads, "p"))],
    ]
    outlines = place_rows(block, rows)
    returns = [group(layout, f"{name}_low", [RETURN_LOW], second=True),
               group(layout, f"{name}_high", [RETURN_HIGH], second=True)]
    right = max(outline.right for outline in outlines.values())
    outlines.update(place_rows(block, [returns], left=right + COLUMN_GAP))
    placed = {item.name: item for item in returns}
    top = max(outline.top for outline in outlines.values())
    bottom = min(outline.bottom for outline in outlines.values())

    # FULL-SCALE STRAPS
    # REF leaves upwards from both drains, and each source strap downwards to its own pin.
    def bar(group_name, part, terminal):
        outline = outlines[group_name]
        box = placed[group_name].bbox()
        return placed[group_name].pin(part, terminal).moved(outline.left - box.left, outline.bottom - box.bottom)

    pin_row = top // PITCH + 3
    strap_to_row(block, "REF", [bar(f"{name}_high", "RH", "D"), bar(f"{name}_low", "RL", "D")], pin_row)
    strap_to_row(block, "VDDHR", [bar(f"{name}_high", "RH", "S")], bottom // PITCH - 3)
    strap_to_row(block, "VSSR", [bar(f"{name}_low", "RL", "S")], bottom // PITCH - 3)

    ports_on_row(block, ["SRCB", "SINK", "VDDH", "VSS"], pin_row, 2)
    block.route(NET_ORDER)
    return block.generated()
