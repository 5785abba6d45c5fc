import random
import time

import klayout.db as db

from ..draw import Sketch, new_layout
from .cells import CELLS, place
from .grid import NAMES, PITCH
from .maze import Router
from .nets import Placement, connections

# the synthetic block: groups in rows with channels between them, about the size of por
SEED = 13
GROUPS, ROWS, NETS = 15, 3, 40
CHANNEL, SPACE, INSET = 8_160, 4_080, 1_020
PIN_DEPTH = 680


def synthetic_block(name, width, height, pins, layout):
    """A group as the router sees it: met1 and met2 over its inside, and pins on its edges."""
    sketch = Sketch()
    inside = db.Box(INSET, INSET, width - INSET, height - INSET)
    sketch.box("met1.drawing", inside)
    sketch.box("met2.drawing", inside)
    half = PITCH // 2 - 10
    for port, side, offset in pins:
        if side in ("bottom", "top"):
            y = 0 if side == "bottom" else height - PIN_DEPTH
            box = db.Box(offset - half, y, offset + half, y + PIN_DEPTH)
            layer_name = "met2"
        else:
            x = 0 if side == "left" else width - PIN_DEPTH
            box = db.Box(x, offset - half, x + PIN_DEPTH, offset + half)
            layer_name = "met1"
        sketch.box(f"{layer_name}.drawing", box)
        sketch.pin(port, layer_name, box)
    return sketch.make(layout, name)


def synthetic(seed=SEED):
    """Placements and the SPICE text of a block of GROUPS groups and NETS nets, the same for one seed."""
    chance = random.Random(seed)
    layout = new_layout()
    sizes = [(chance.randrange(16, 90) * PITCH, chance.randrange(16, 60) * PITCH) for _ in range(GROUPS)]
    ports = {number: [] for number in range(GROUPS)}
    nets = [f"n{number}" for number in range(NETS - 2)] + ["vdd", "vss"]
    for net in nets:
        count = 6 if net in ("vdd", "vss") else chance.choice((2, 2, 2, 3, 3, 4))
        for number in chance.sample(range(GROUPS), count):
            ports[number].append(net)

    placements, lines, definitions = [], [], []
    per_row = -(-GROUPS // ROWS)
    y = 0
    for row in range(ROWS):
        x = 0
        members = range(row * per_row, min(GROUPS, (row + 1) * per_row))
        for number in members:
            width, height = sizes[number]
            sides = ["bottom", "top", "left", "right"]
            used = {side: set() for side in sides}
            pins = []
            for index, net in enumerate(ports[number]):
                for turn in range(4):
                    side = sides[(index + turn) % 4]
                    length = width if side in ("bottom", "top") else height
                    spots = [spot for spot in range(4 * PITCH, length - 4 * PITCH, 3 * PITCH)
                             if spot not in used[side]]
                    if spots:
                        break
                spot = chance.choice(spots)
                used[side].add(spot)
                pins.append((f"p{index}", side, spot))
            name = f"group{number}"
            part = synthetic_block(name, width, height, pins, layout)
            placements.append(Placement(f"x{number}", part, x, y))
            definitions.append(f".subckt {name} {' '.join(port for port, _, _ in pins)}\n.ends")
            lines.append(f"x{number} {' '.join(ports[number])} {name}")
            x += width + SPACE
        y += max(sizes[number][1] for number in members) + CHANNEL
    text = "\n".join(definitions) + "\n.subckt synthetic\n" + "\n".join(lines) + "\n.ends\n"
    return placements, text


def measure(placements, text, cell):
    nets = connections(text, cell)
    start = time.perf_counter()
    router = Router(placements, nets)
    routing = router.route()
    seconds = time.perf_counter() - start
    pins = sum(len(found) for found in router.nets.values())
    vias = sum(len(route.vias) for route in routing.routes.values())
    met3 = sum(1 for route in routing.routes.values() for k, _, _ in route.cells if NAMES[k] == "met3")
    grid = router.grid
    return {"nets": len(nets), "pins": pins, "cells": grid.columns * grid.rows, "seconds": seconds,
            "length": routing.length, "vias": vias, "met3": met3}


def benchmark(seed=SEED, out=print):
    """The router's time and wire length on each test cell and on a synthetic block the size of por."""
    found = {}
    for cell in CELLS:
        _, _, placements, text = place(cell)
        found[cell.name] = measure(placements, text, cell.name)
    placements, text = synthetic(seed)
    found[f"synthetic (seed {seed})"] = measure(placements, text, "synthetic")
    out(f"{'case':<22}{'nets':>6}{'pins':>6}{'cells':>9}{'time s':>9}{'wire um':>10}{'vias':>6}{'met3':>6}")
    for name, figures in found.items():
        out(f"{name:<22}{figures['nets']:>6}{figures['pins']:>6}{figures['cells']:>9}{figures['seconds']:>9.2f}"
            f"{figures['length']:>10.1f}{figures['vias']:>6}{figures['met3']:>6}")
    return found
