from dataclasses import dataclass

from dogstim.channel.block import Block, Part, PITCH, group
from dogstim.device import UnitDevice

PORTS = ["ELEC", "REF", "BALH", "BALHB", "VDDH", "VSS"]
NET_ORDER = ["ELEC", "REF", "BALH", "BALHB", "VSS", "VDDH"]
GAP = 8 * PITCH


@dataclass(frozen=True)
class Balance:
    nmos: UnitDevice = UnitDevice("n", width=5.0, length=0.5, fingers=2, dummies=0)
    pmos: UnitDevice = UnitDevice("p", width=5.0, length=0.5, fingers=4, dummies=0)


def balance(params, name):
    """The balance transmission gate between ELEC and REF, each device in both of its rings."""
    block = Block(name, PORTS)
    layout = block.layout
    nmos = group(layout, f"{name}_n", [Part("BN", params.nmos, "ELEC", "BALH", "REF")], second=True)
    pmos = group(layout, f"{name}_p", [Part("BP", params.pmos, "ELEC", "BALHB", "REF")], second=True)

    # PLACEMENT
    box = nmos.bbox()
    x = -(box.left // PITCH) * PITCH
    y = -(box.bottom // PITCH) * PITCH
    left = block.add(nmos, x, y)
    pbox = pmos.bbox()
    x = (left.right + GAP - pbox.left) // PITCH * PITCH + PITCH
    right = block.add(pmos, x, -(pbox.bottom // PITCH) * PITCH)

    # PORTS
    row = max(left.top, right.top) // PITCH + 3
    for column, net in enumerate(PORTS):
        block.port(net, 2 + 3 * column, row)
    block.route(NET_ORDER)
    return block.generated()
