import dataclasses
from collections import defaultdict

import klayout.db as db

from .rules import GRID, nm
from .technology import DEFAULT_KIT, layer

DBU = 0.001
STEP = nm(GRID)


@dataclasses.dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    box: db.DBox

    @property
    def position(self):
        return self.box.center()


@dataclasses.dataclass
class Part:
    """A drawn cell, its pins in um, and the bounding box of each of its layers in nm."""

    cell: db.Cell
    pins: list
    extents: dict
    layout: db.Layout = dataclasses.field(repr=False, default=None)

    def pins_of(self, net):
        return [pin for pin in self.pins if pin.net == net]

    def pin(self, net):
        found = self.pins_of(net)
        if len(found) != 1:
            raise ValueError(f"{self.cell.name} has {len(found)} pins on {net}")
        return found[0]

    def moved(self, dx, dy):
        shift = db.DVector(dx * DBU, dy * DBU)
        return Part(self.cell, [dataclasses.replace(pin, box=pin.box.moved(shift)) for pin in self.pins],
                    {name: box.moved(dx, dy) for name, box in self.extents.items()}, self.layout)


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def word(value):
    """A length in um as it appears in a cell name: 0.42 as 0p42."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p").replace("-", "m")


def snap(value):
    return value // STEP * STEP


def cuts(start, end, size, space):
    """The starts of as many cuts as fit between start and end, centred on the grid."""
    count = (end - start + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = start + snap((end - start - used) // 2)
    return [first + n * (size + space) for n in range(count)]


def grown(box, dx, dy=None):
    return box.enlarged(dx, dx if dy is None else dy)


def ceil_div(value, divisor):
    return -(-value // divisor)


def ceil_step(value):
    return ceil_div(value, STEP) * STEP


def with_area(box, area_um2, vertical=True):
    """box, lengthened about its centre until it holds area_um2."""
    needed = round(area_um2 / (DBU * DBU))
    if box.area() >= needed:
        return box
    if vertical:
        return box.enlarged(0, ceil_step(ceil_div(ceil_div(needed, box.width()) - box.height(), 2)))
    return box.enlarged(ceil_step(ceil_div(ceil_div(needed, box.height()) - box.width(), 2)), 0)


class Sketch:
    """Shapes by layer name, instances, labels and pins, made into one cell of a layout."""

    def __init__(self, kit=DEFAULT_KIT):
        self.kit = kit
        self.shapes = defaultdict(list)
        self.instances = []
        self.labels = []
        self.pins = []

    def box(self, name, box):
        self.shapes[name].append(db.Box(box))
        return box

    def place(self, part, dx, dy):
        self.instances.append((part.cell, dx, dy))
        return part.moved(dx, dy)

    def label(self, name, text, point):
        self.labels.append((name, text, point))

    def pin(self, net, name, box):
        self.pins.append(Pin(net, name.split(".")[0], box.to_dtype(DBU)))

    def extents(self, placed=()):
        found = {}
        for name, boxes in self.shapes.items():
            key = name.split(".")[0]
            found[key] = sum(boxes, found.get(key, db.Box()))
        for part in placed:
            for key, box in part.extents.items():
                found[key] = found.get(key, db.Box()) + box
        return found

    def make(self, layout, name, placed=()):
        """The cell of this name in layout, drawn now unless the layout holds it already."""
        cell = layout.cell(name)
        if cell is None:
            cell = layout.create_cell(name)
            for layer_name, boxes in self.shapes.items():
                target = cell.shapes(layout.layer(*layer(self.kit, layer_name)))
                for box in boxes:
                    target.insert(box)
            for child, dx, dy in self.instances:
                cell.insert(db.CellInstArray(child.cell_index(), db.Trans(dx, dy)))
            for layer_name, text, point in self.labels:
                cell.shapes(layout.layer(*layer(self.kit, layer_name))).insert(db.Text(text, db.Trans(point)))
        return Part(cell, list(self.pins), self.extents(placed), layout)
