import functools
from pathlib import Path

import klayout.db as db

from ..netlist import ARRAY, CHAIN_TAPS, PARTS, Part, array_ports, chain_counts, chain_taps, part_name, parts
from .array import resistor_array
from .router.nets import connections, subcircuits
from ..sizing import read_sizing
from .draw import new_layout
from .row import group
from .technology import DEFAULT_KIT

KINDS = {"nfet": "nmos", "pfet": "pmos"}


def draw_part(sizing, part, layout=None, kit=DEFAULT_KIT):
    """One part of a por sizing drawn by its generator, as a cell of the part's name."""
    layout = layout or new_layout()
    width = sizing[part.device]["width"]
    kind = KINDS[part.device]
    if part.style == "threshold":
        from .threshold import threshold_cell

        return threshold_cell(kind, width, part.length, part.units, part.ratio, name=part.name, layout=layout, kit=kit)
    return group(kind, part.style, part.length, part.units, width=width, name=part.name, layout=layout, kit=kit)


def write(part, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    options.select_cell(part.cell.cell_index())
    part.layout.write(str(path), options)
    return part.cell.dbbox().area()


def write_part_layouts(sizing_path, folder):
    """Every part of the sizing into a GDS file of its own, and {part name: bounding-box area in um2}."""
    sizing = read_sizing(sizing_path)
    kit = sizing.get("kit", DEFAULT_KIT)
    found = {part.name: write(draw_part(sizing, part, kit=kit), Path(folder) / f"{part.name}.gds")
             for part in parts(sizing)}
    array = resistor_array(chain_counts(sizing), sizing["resistor"]["length"], taps=chain_taps(sizing),
                           layout=new_layout(), kit=kit)
    found[ARRAY] = write(array, Path(folder) / f"{ARRAY}.gds")
    return found


@functools.lru_cache(maxsize=4096)
def drawn_area(device, style, width, length, units, ratio=0, kit=DEFAULT_KIT):
    """The bounding-box area in um2 of one part as its generator draws it, ring included."""
    sizing = {device: {"width": width}}
    part = draw_part(sizing, Part("area", device, style, float(length), units, ratio), kit=kit)
    return part.cell.dbbox().area()


@functools.lru_cache(maxsize=4096)
def array_area(counts, length, taps=(), kit=DEFAULT_KIT):
    """The bounding-box area in um2 of the resistor array of these chain counts and taps, ring included."""
    array = resistor_array(dict(counts), length, taps=dict(taps), kit=kit)
    return array.cell.dbbox().area()


def part_areas(sizing, kit=DEFAULT_KIT):
    """{part name: drawn area in um2} of every part of a por sizing, the resistor array last."""
    found = {part.name: drawn_area(part.device, part.style, float(sizing[part.device]["width"]), part.length,
                                   part.units, part.ratio, kit) for part in parts(sizing)}
    found[ARRAY] = array_area(tuple(chain_counts(sizing).items()), float(sizing["resistor"]["length"]),
                              tuple(chain_taps(sizing).items()), kit)
    return found


# the block's device instances by their name's prefix, each the part that draws it and, for a threshold cell, its side
INSTANCES = {**{prefix: (prefix, None) for prefix in PARTS if prefix not in ("ncell", "pcell")},
             "mna": ("ncell", "a"), "mnb": ("ncell", "b"), "mpa": ("pcell", "a"), "mpb": ("pcell", "b")}
BLOCK_PORTS = ("vdd", "vss", "rst_n")


def block_devices(text):
    """{prefix: [(drain, gate, source, body) of each instance]} and the resistor count of a por netlist's subcircuit,
    each instance in the order written."""
    found = subcircuits(text)
    if "por" not in found:
        raise ValueError("the block's netlist holds no subcircuit por")
    devices, resistors = {}, 0
    for name, nets, model in found["por"][1]:
        if "res_xhigh_po" in model and len(nets) == 3:
            resistors += 1
            continue
        stem = name.lower()[1:].rstrip("0123456789")
        if stem not in INSTANCES or "fet_" not in model or len(nets) != 4:
            raise ValueError(f"{name} of the block's netlist is no device of a part")
        devices.setdefault(stem, []).append(tuple(nets))
    return devices, resistors


def part_nets(style, instances, name):
    """The nets of one part's ports, from the block's instances of it, in the part's port order."""
    first, last = instances[0], instances[-1]
    if style == "parallel":
        if any(instance != first for instance in instances):
            raise ValueError(f"the instances of {name} are not all in parallel")
        return first
    if style == "capacitor":
        drain, gate, source, body = first
        if drain != source or any(instance != first for instance in instances):
            raise ValueError(f"the instances of {name} are not all one capacitor")
        return gate, drain, body
    if style == "series":
        for before, after in zip(instances, instances[1:]):
            if before[2] != after[0] or before[1] != after[1] or before[3] != after[3]:
                raise ValueError(f"the instances of {name} are not one series stack")
        return first[0], first[1], last[2], first[3]
    raise ValueError(f"no wiring for the style {style} of {name}")


def compose(block_text, sizing, extracted):
    """A subcircuit por that wires each part's netlist in the folder extracted as the block's netlist wires its
    devices, with the parts' subcircuits before it."""
    devices, resistors = block_devices(block_text)
    counts, taps = chain_counts(sizing), chain_taps(sizing)
    if resistors != sum(counts.values()):
        raise ValueError(f"the block's netlist has {resistors} resistors and the sizing's array {sum(counts.values())}")
    wanted = {part.name: part for part in parts(sizing)}
    instances = {}
    for stem, found in devices.items():
        prefix, side = INSTANCES[stem]
        instances.setdefault(part_name(prefix), {})[side] = found
    differing = sorted(set(instances) ^ set(wanted))
    if differing:
        raise ValueError(f"the block's devices and the sizing's parts differ: {', '.join(differing)}")

    lines = []
    for name, part in wanted.items():
        found = instances[name]
        if part.style == "threshold":
            if set(found) != {"a", "b"} or len(found["a"]) != part.units or len(found["b"]) != part.units * part.ratio:
                raise ValueError(f"the block's threshold cell {name} is not {part.units} against "
                                 f"{part.units * part.ratio} units")
            side_a, side_b = (part_nets("parallel", found[side], name) for side in ("a", "b"))
            if side_a[1] != side_b[1] or side_a[3] != side_b[3]:
                raise ValueError(f"the two sides of {name} share no gate and body")
            nets = (side_a[0], side_b[0], side_a[1], side_a[2], side_b[2], side_a[3])
        else:
            if len(found[None]) != part.units:
                raise ValueError(f"the block has {len(found[None])} units of {name} and the part {part.units}")
            nets = part_nets(part.style, found[None], name)
        lines.append(f"x{name} {' '.join(nets)} {name}")
    tapped = {name: f"{CHAIN_TAPS[name][0]}{units}" for name, units in taps.items()}
    ports = array_ports(counts, taps)
    lines.append(f"x{ARRAY} {' '.join(tapped.get(port, port) for port in ports)} {ARRAY}")
    block = f".subckt por {' '.join(BLOCK_PORTS)}\n" + "\n".join(lines) + "\n.ends\n"

    # a net that only one port reaches is a wire that the block's netlist and the parts disagree on
    ports_of = {part.name: part.ports.split() for part in wanted.values()} | {ARRAY: list(ports)}
    alone = sorted(net for net, joined in connections(block, "por", ports_of).items()
                   if len(joined) < 2 and net not in BLOCK_PORTS)
    if alone:
        raise ValueError(f"the nets {', '.join(alone)} reach one part only")

    texts = []
    for name in [*wanted, ARRAY]:
        path = Path(extracted) / f"{name}.spice"
        if not path.is_file():
            raise ValueError(f"no extracted netlist {path}")
        text = path.read_text()
        if name not in subcircuits(text):
            raise ValueError(f"{path} holds no subcircuit {name}")
        texts.append(text.rstrip() + "\n")
    return "".join(texts) + "\n" + block
