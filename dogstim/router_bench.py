import argparse
import random
import sys
import time

import klayout.db as db

from dogstim import technology as tech
from dogstim.layout import new_layout
from dogstim.router import HALF, PITCH, RouteError, Router, Terminal

# FIELD
# About the channel's size, with nets of two to six pins that stay within a window of their anchor.

WIDTH = 150_000
HEIGHT = 130_000
NETS = 60
PINS = (2, 6)
WINDOW = 40
ATTEMPTS = 200


def field(seed, nets=NETS):
    """Nets whose pins sit on grid points, each with a comb route on tracks of its own.

    The comb is the proof that the field is routable: a met1 trunk on one row and a met2 drop to each
    pin, with a free track around all of it. The router never sees the combs.
    """
    rng = random.Random(seed)
    columns = WIDTH // PITCH
    rows = HEIGHT // PITCH
    taken = set()
    placed = []
    for index in range(nets):
        for _ in range(ATTEMPTS):
            count = rng.randint(*PINS)
            anchor = (rng.randrange(columns), rng.randrange(rows))
            pins = set()
            while len(pins) < count:
                column = min(max(anchor[0] + rng.randint(-WINDOW // 2, WINDOW // 2), 1), columns - 2)
                row = min(max(anchor[1] + rng.randint(-WINDOW // 2, WINDOW // 2), 1), rows - 2)
                pins.add((column, row))
            pins = sorted(pins)
            trunk = min(max(anchor[1], 1), rows - 2)
            comb = comb_points(pins, trunk)
            halo = {(column + dx, row + dy) for column, row in comb for dx in (-1, 0, 1) for dy in (-1, 0, 1)}
            if not halo & taken:
                taken |= halo
                placed.append((f"N{index:02d}", pins))
                break
        else:
            raise RouteError(f"no free comb for net N{index:02d} after {ATTEMPTS} attempts")
    return placed


def comb_points(pins, trunk):
    points = {(column, trunk) for column in range(min(c for c, _ in pins), max(c for c, _ in pins) + 1)}
    for column, row in pins:
        points |= {(column, y) for y in range(min(row, trunk), max(row, trunk) + 1)}
    return points


def bench(seed):
    layout = new_layout()
    top = layout.create_cell("bench")
    metal = layout.layer(*tech.LAYERS["met1"])
    nets = []
    for name, pins in field(seed):
        terminals = []
        for number, (column, row) in enumerate(pins):
            box = db.Box(column * PITCH - HALF, row * PITCH - HALF, column * PITCH + HALF, row * PITCH + HALF)
            top.shapes(metal).insert(box)
            terminals.append(Terminal(name, f"{name}.{number}", "met1", box))
        nets.append((name, terminals))
    router = Router(layout, top, area=db.Box(0, 0, WIDTH, HEIGHT))

    # Time the routing step alone
    start = time.perf_counter()
    routing = router.route(nets)
    seconds = time.perf_counter() - start
    return nets, routing, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dogstim.router_bench")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        nets, routing, seconds = bench(args.seed)
    except RouteError as error:
        print(f"router bench, seed {args.seed}: {error}")
        print("BENCH FAIL")
        return 1
    pins = sum(len(terminals) for _, terminals in nets)
    length = sum(route.length["met1"] + route.length["met2"] for route in routing.routes) * tech.DBU_UM
    vias = sum(route.vias for route in routing.routes)
    print(f"router bench, seed {args.seed}: field {WIDTH * tech.DBU_UM:g} by {HEIGHT * tech.DBU_UM:g} um, "
          f"{len(nets)} nets, {pins} pins")
    print(f"nets routed: {len(routing.routes)} of {len(nets)}")
    print(f"total length: {length:.1f} um")
    print(f"vias: {vias}")
    print(f"routing time: {seconds:.2f} s")
    print("BENCH PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
