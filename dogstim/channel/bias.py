from dogstim.channel.block import Block, Part, group, place_rows, ports_on_row
from dogstim.device import UnitDevice
from dogstim.router import PITCH

PORTS = ["IBIAS", "BIAS", "BIASB", "VBN", "VCN", "VCN2", "VCP", "DREF", "VDDH", "VSS"]
NET_ORDER = ["VBN", "VCN", "VCN2", "VPB", "VCP", "V2A", "IBIAS", "BIAS", "BIASB", "DREF", "VSS", "VDDH"]


def nmos(width, length):
    return UnitDevice("n", width=width, length=length, fingers=1, dummies=0)


def pmos(width, length):
    return UnitDevice("p", width=width, length=length, fingers=1, dummies=0)


# DEVICES
# IBIAS feeds the reference unit through the bias switch and the replica cascode. The unit-size sinks
# on VBN feed the PMOS diode, whose copies set VCN and VCN2, and VCP comes from a PMOS diode.

SWITCHES = [
    Part("SWI", nmos(4, 0.5), "VBN", "BIAS", "IBIAS"),
    Part("RC", nmos(4, 1), "VBN", "VCN", "DREF"),
    Part("OFN", nmos(1, 0.5), "VBN", "BIASB", "VSS"),
    Part("OFC", nmos(1, 0.5), "VCN", "BIASB", "VSS"),
    Part("OF2", nmos(1, 0.5), "VCN2", "BIASB", "VSS"),
]
DIODES = [
    Part("NB1", nmos(1, 2), "VPB", "VBN", "VSS"),
    Part("NB2", nmos(1, 2), "VCP", "VBN", "VSS"),
    Part("VCN", nmos(1, 8), "VCN", "VCN", "VSS"),
    Part("VC2A", nmos(1, 3), "VCN2", "VCN2", "V2A"),
    Part("VC2B", nmos(1, 3), "V2A", "V2A", "VSS"),
]
LOADS = [
    Part("PB", pmos(4, 4), "VPB", "VPB", "VDDH"),
    Part("PV1", pmos(4, 4), "VCN", "VPB", "VDDH"),
    Part("PV2", pmos(4, 4), "VCN2", "VPB", "VDDH"),
    Part("VCP", pmos(1, 4), "VCP", "VCP", "VDDH"),
    Part("OFP", pmos(1, 0.5), "VPB", "BIAS", "VDDH"),
    Part("OFQ", pmos(1, 0.5), "VCP", "BIAS", "VDDH"),
]


def bias(name):
    """The channel's bias: replica cascode, bias diodes and the switches that turn them off."""
    block = Block(name, PORTS)
    layout = block.layout
    rows = [
        [group(layout, f"{name}_diodes", DIODES)],
        [group(layout, f"{name}_switches", SWITCHES)],
        [group(layout, f"{name}_loads", LOADS)],
    ]
    outlines = place_rows(block, rows, row_gap=6 * PITCH)
    top = max(outline.top for outline in outlines.values())
    ports_on_row(block, PORTS, top // PITCH + 3, 2)
    block.route(NET_ORDER)
    return block.generated()
