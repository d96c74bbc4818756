from dataclasses import dataclass, replace

import klayout.db as db

from dogstim import technology as tech
from dogstim.device import UnitDevice
from dogstim.guarded import guarded_device
from dogstim.layout import Drawing, Generated, Pin, new_layout
from dogstim.router import PITCH, Router, Terminal

# DEVICES
# Each device's nets by terminal, for an NMOS input pair under a PMOS mirror load with an NMOS tail.

CONNECTIONS = {
    "M1": {"D": "X", "G": "INP", "S": "TAIL", "B": "VSS"},
    "M2": {"D": "OUT", "G": "INN", "S": "TAIL", "B": "VSS"},
    "M3": {"D": "X", "G": "X", "S": "VDDH", "B": "VDDH"},
    "M4": {"D": "OUT", "G": "X", "S": "VDDH", "B": "VDDH"},
    "M5": {"D": "TAIL", "G": "VBN", "S": "VSS", "B": "VSS"},
}
PORTS = ["INP", "INN", "OUT", "VBN", "VDDH", "VSS"]

# The router takes the nets in this order, the three-pin and four-pin nets after the crossing pair.
NET_ORDER = ["X", "OUT", "TAIL", "VDDH", "VSS"]

# Rows from the top, left to right
PLACEMENT = [["M3", "M4"], ["M1", "M2"], ["M5"]]
GAP = 4000
MARGIN = 3000


@dataclass(frozen=True)
class FiveTransistorAmplifier:
    pair: UnitDevice = UnitDevice("n", width=2.0, length=1.0)
    load: UnitDevice = UnitDevice("p", width=2.0, length=1.0)
    tail: UnitDevice = UnitDevice("n", width=4.0, length=1.0)


def on_track(value):
    return -(-value // PITCH) * PITCH


def five_transistor_amplifier(params, name):
    """A five-transistor amplifier of guarded unit devices, wired by the router."""
    layout = new_layout()
    top = layout.create_cell(name)
    draw = Drawing(layout, top)
    units = {"M1": params.pair, "M2": params.pair, "M3": params.load, "M4": params.load, "M5": params.tail}
    devices = {device: guarded_device(unit, f"{name}_{device.lower()}", layout=layout, labelled=False)
               for device, unit in units.items()}

    # PLACEMENT
    # Rows stack downwards and each row is centred on the widest. Every gate pad's centre sits on a
    # met2 track, because a pad is narrower than the track pitch.
    widths = [sum(devices[device].bbox().width() for device in row) + GAP * (len(row) - 1) for row in PLACEMENT]
    widest = max(widths)
    offsets = {}
    y = 0
    for row, width in zip(PLACEMENT, widths):
        height = max(devices[device].bbox().height() for device in row)
        x = (widest - width) // 2
        for device in row:
            box = devices[device].bbox()
            pad = devices[device].pin("G").box.center().x
            dx = on_track(x - box.left + pad) - pad
            dy = y - height - box.bottom
            draw.place(devices[device].cell, dx, dy)
            offsets[device] = (dx, dy)
            x = dx + box.right + GAP
        y -= height + GAP

    # NETS
    terminals = {}
    for device, nets in CONNECTIONS.items():
        dx, dy = offsets[device]
        for pin in devices[device].pins:
            net = nets[pin.net]
            terminals.setdefault(net, []).append(Terminal(net, f"{device}.{pin.net}", pin.layer, pin.box.moved(dx, dy)))

    # ROUTING
    area = top.bbox().enlarged(MARGIN, MARGIN)
    routing = Router(layout, top, area=area).route([(net, terminals[net]) for net in NET_ORDER])
    routing.draw(top)

    # PORTS AND NETLIST
    generated = Generated(name, layout, top, PORTS)
    for net in PORTS:
        terminal = terminals[net][0]
        generated.pins.append(Pin(net, terminal.layer, terminal.box))
        draw.port(terminal.layer, net, terminal.box)
    for device, nets in CONNECTIONS.items():
        for item in devices[device].instances:
            generated.instances.append(replace(
                item, name=f"{device}_{item.name}", drain=nets.get(item.drain, item.drain),
                gate=nets.get(item.gate, item.gate), source=nets.get(item.source, item.source),
                bulk=nets.get(item.bulk, item.bulk)))
    generated.routing = routing
    return generated
