import dataclasses

import numpy as np

from ..draw import ceil_div, ceil_step
from ..rules import rule_nm


@dataclasses.dataclass(frozen=True)
class Metal:
    name: str
    width: int
    spacing: int
    area: float
    horizontal: bool
    wide_spacing: int
    step: int = 1

    @property
    def half(self):
        return self.width // 2


@dataclasses.dataclass(frozen=True)
class Via:
    """A cut between metal number below and the next, with its pad on each metal as half sizes (across, along the
    metal's tracks)."""

    name: str
    below: int
    cut: int
    pads: tuple


METALS = (
    Metal("met1", rule_nm("m1.1"), rule_nm("m1.2"), 0.083, True, rule_nm("m1.3ab")),
    Metal("met2", rule_nm("m2.1"), rule_nm("m2.2"), 0.0676, False, rule_nm("m2.3ab")),
    Metal("met3", rule_nm("m3.1"), rule_nm("m3.2"), 0.24, True, rule_nm("m3.3ab"), 2),
)

# metal wider than this keeps the wide spacing (m1.3ab, m2.3ab, m3.3ab)
WIDE = 3000
NAMES = tuple(metal.name for metal in METALS)


def pad(cut, enclosure, side, area_um2):
    """Half sizes of a pad, across and along the track, lengthened along it until the pad alone holds the layer's
    minimum area, so that no routed piece can fall short of it."""
    across = cut // 2 + enclosure
    along = cut // 2 + side
    needed = round(area_um2 * 1e6)
    if 4 * across * along < needed:
        along = ceil_step(ceil_div(needed, 4 * across))
    return across, along


VIAS = (
    Via("via", 0, rule_nm("via.1a"),
        (pad(rule_nm("via.1a"), rule_nm("via.4a"), rule_nm("via.5a"), METALS[0].area),
         pad(rule_nm("via.1a"), rule_nm("m2.4"), rule_nm("m2.5"), METALS[1].area))),
    Via("via2", 1, rule_nm("via2.1a"),
        (pad(rule_nm("via2.1a"), rule_nm("via2.4"), rule_nm("via2.5"), METALS[1].area),
         pad(rule_nm("via2.1a"), rule_nm("m3.4"), rule_nm("m3.4"), METALS[2].area))),
)


def track_pitch():
    """The met1 and met2 pitch: a via pad's short side beside a minimum wire on the next track, or two wires."""
    first = VIAS[0]
    return max(max(metal.width + metal.spacing, first.pads[number][0] + metal.spacing + metal.half)
               for number, metal in enumerate(METALS[:2]))


PITCH = track_pitch()


def pad_extents(metal, half_sizes):
    across, along = half_sizes
    if metal.horizontal:
        return (-along, along, -across, across)
    return (-across, across, -along, along)


class Grid:
    """Track cells over a routing area: metal k, column i and row j, the cell's centre at (x0 + i PITCH, y0 + j PITCH)
    in nm. met3 uses only even columns and rows."""

    def __init__(self, area):
        span = METALS[2].step * PITCH
        self.x0 = area.left // span * span
        self.y0 = area.bottom // span * span
        self.columns = ceil_div(area.right - self.x0, PITCH) + 1
        self.rows = ceil_div(area.top - self.y0, PITCH) + 1
        self.shape = (len(METALS), self.columns, self.rows)

    def centre(self, i, j):
        return self.x0 + i * PITCH, self.y0 + j * PITCH

    def index(self, k, i, j):
        return (k * self.columns + i) * self.rows + j

    def cell(self, index):
        k, rest = divmod(index, self.columns * self.rows)
        i, j = divmod(rest, self.rows)
        return k, i, j

    def on_layer(self, k, i, j):
        step = METALS[k].step
        return 0 <= i < self.columns and 0 <= j < self.rows and i % step == 0 and j % step == 0

    def span(self, low, high, origin, count, lower, upper, grow, strict=True):
        """The indices whose shape (lower to upper about the centre) comes within grow of low to high."""
        if strict:
            first = (low - grow - upper - origin) // PITCH + 1
            last = -((origin + lower - high - grow) // PITCH) - 1
        else:
            first = -((origin + upper - low + grow) // PITCH)
            last = (high + grow - lower - origin) // PITCH
        return max(first, 0), min(last, count - 1)

    def mark(self, array, box, extents, grow, add=1):
        """Add to every cell of array whose shape, with these extents about its centre, comes nearer box than grow."""
        left, right, bottom, top = extents
        first, last = self.span(box.left, box.right, self.x0, self.columns, left, right, grow)
        low, high = self.span(box.bottom, box.top, self.y0, self.rows, bottom, top, grow)
        if first <= last and low <= high:
            array[first:last + 1, low:high + 1] += add

    def inside(self, box):
        """The cells whose centres lie in box, edges included, as (columns, rows) ranges."""
        first, last = self.span(box.left, box.right, self.x0, self.columns, 0, 0, 0, strict=False)
        low, high = self.span(box.bottom, box.top, self.y0, self.rows, 0, 0, 0, strict=False)
        return range(first, last + 1), range(low, high + 1)

    def zeros(self):
        return np.zeros((self.columns, self.rows), dtype=np.int32)
