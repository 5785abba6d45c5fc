import functools
from pathlib import Path

import klayout.db as db

from ..netlist import ARRAY, Part, chain_counts, chain_taps, parts
from .array import resistor_array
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
