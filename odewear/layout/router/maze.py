import dataclasses
import heapq

import klayout.db as db
import numpy as np

from ..technology import DEFAULT_KIT, layer
from .grid import METALS, NAMES, PITCH, VIAS, WIDE, Grid, pad_extents
from .nets import terminals

# costs per step along a track, against it, per via, and per met3 step of two cells
ALONG, ACROSS, VIA, MET3 = 2, 5, 8, 6

# free cells kept round the parts, in pitches
MARGIN = 6


class RoutingError(Exception):
    def __init__(self, net, pins, reason):
        self.net = net
        self.pins = [str(pin) for pin in pins]
        super().__init__(f"the net {net} cannot be routed: {reason} (pins {', '.join(self.pins)})")


@dataclasses.dataclass
class Route:
    net: str
    pins: list
    cells: set = dataclasses.field(default_factory=set)
    links: set = dataclasses.field(default_factory=set)
    vias: set = dataclasses.field(default_factory=set)
    shapes: dict = dataclasses.field(default_factory=dict)
    cuts: dict = dataclasses.field(default_factory=dict)

    @property
    def length(self):
        """Wire length in um, along the tracks from centre to centre."""
        return sum(METALS[first[0]].step for first, _ in self.links) * PITCH / 1000


@dataclasses.dataclass
class Routing:
    grid: Grid
    routes: dict

    @property
    def length(self):
        return sum(route.length for route in self.routes.values())

    def draw(self, cell, ports=(), kit=DEFAULT_KIT):
        """The routed shapes into cell, and each port's name on one of its wires."""
        layout = cell.layout()
        for route in self.routes.values():
            for k, region in route.shapes.items():
                cell.shapes(layout.layer(*layer(kit, f"{NAMES[k]}.drawing"))).insert(region)
            for name, boxes in route.cuts.items():
                for box in boxes:
                    cell.shapes(layout.layer(*layer(kit, f"{name}.drawing"))).insert(box)
        for net in ports:
            k, i, j = min(self.routes[net].cells)
            point = db.Point(*self.grid.centre(i, j))
            cell.shapes(layout.layer(*layer(kit, f"{NAMES[k]}.label"))).insert(db.Text(net, db.Trans(point)))


def kinds(k):
    """The shapes that a cell of metal k may carry, by name, as extents about its centre."""
    metal = METALS[k]
    half, reach = metal.half, metal.step * PITCH
    found = {"cell": (-half, half, -half, half), "east": (-half, reach + half, -half, half),
             "north": (-half, half, -half, reach + half)}
    if k < len(VIAS):
        found["up"] = pad_extents(metal, VIAS[k].pads[0])
    if k > 0:
        found["down"] = pad_extents(metal, VIAS[k - 1].pads[1])
    return found


def boxes_of(region):
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids():
            yield piece.bbox()


def shapes_of(placement, k):
    """Every shape of the placed part on metal k, as boxes in nm."""
    layout = placement.part.layout or placement.part.cell.layout()
    index = layout.find_layer(*layer(DEFAULT_KIT, f"{NAMES[k]}.drawing"))
    if index is None:
        return []
    found = []
    for item in placement.part.cell.begin_shapes_rec(index).each():
        polygon = item.shape().polygon.transformed(item.trans()).moved(placement.x, placement.y)
        if polygon.is_box():
            found.append(polygon.bbox())
        else:
            found.extend(piece.bbox() for piece in polygon.decompose_trapezoids())
    return found


class Router:
    """A maze router over the track cells of met1, met2 and met3, one net at a time."""

    def __init__(self, placements, nets, obstacles=()):
        self.nets = terminals(nets, placements)
        self.check()
        area = db.Box()
        for placement in placements:
            area += placement.part.cell.bbox().moved(placement.x, placement.y)
        for pins in self.nets.values():
            for pin in pins:
                area += pin.box
        self.grid = Grid(area.enlarged(MARGIN * PITCH, MARGIN * PITCH))
        self.terminal_cells = {net: [self.cells_of(net, pin) for pin in pins] for net, pins in self.nets.items()}
        self.kinds = [kinds(k) for k in range(len(METALS))]
        self.counts = [{name: self.grid.zeros() for name in self.kinds[k]} for k in range(len(METALS))]
        self.owned = {net: [] for net in self.nets}
        for k in range(len(METALS)):
            shapes = [box for placement in placements for box in shapes_of(placement, k)]
            shapes += [box for name, box in obstacles if name == NAMES[k]]
            for box, net in self.owners(k, shapes):
                if net is None:
                    self.block(k, box)
                else:
                    self.owned[net].append((k, box))
        for net in self.order():
            for k, box in self.owned[net]:
                self.block(k, box)

    def owners(self, k, shapes):
        """Each shape with the net whose pin its metal touches, or None."""
        pins = [(pin.box, net) for net in sorted(self.nets) for pin in self.nets[net] if NAMES.index(pin.layer) == k]
        shapes = sorted(set(shapes) | {box for box, _ in pins},
                        key=lambda box: (box.left, box.bottom, box.right, box.top))
        whole = db.Region(shapes).merged()
        found = {}
        for polygon in whole.each():
            piece = db.Region(polygon)
            nets = sorted({net for box, net in pins if not piece.interacting(db.Region(box)).is_empty()})
            if len(nets) > 1:
                raise ValueError(f"the pins of the nets {', '.join(nets)} touch on {NAMES[k]}")
            for box in shapes:
                if box.touches(polygon.bbox()) and not db.Region(box).interacting(piece).is_empty():
                    found[box] = nets[0] if nets else None
        return sorted(found.items(), key=lambda item: (item[0].left, item[0].bottom, item[0].right, item[0].top))

    def check(self):
        for net, pins in self.nets.items():
            if len(pins) < 2:
                raise ValueError(f"the net {net} has one pin, {pins[0]}, and nothing to route")
            for pin in pins:
                if pin.layer not in NAMES:
                    raise ValueError(f"the pin {pin} of the net {net} is on {pin.layer}, which is not routed "
                                     f"({', '.join(NAMES)})")

    def cells_of(self, net, pin):
        k = NAMES.index(pin.layer)
        columns, rows = self.grid.inside(pin.box)
        found = [(k, i, j) for i in columns for j in rows if self.grid.on_layer(k, i, j)]
        if not found:
            box = pin.box.to_dtype(0.001)
            raise ValueError(f"the pin {pin} of the net {net} at {box} is off the {pin.layer} track grid "
                             f"of {PITCH / 1000} um")
        return found

    def block(self, k, box, add=1):
        metal = METALS[k]
        spacing = metal.wide_spacing if min(box.width(), box.height()) > WIDE else metal.spacing
        for name, extents in self.kinds[k].items():
            self.grid.mark(self.counts[k][name], box, extents, spacing, add)

    def free(self, net):
        """Flat byte tables of the cells, links and vias that net may use, after every other net's metal."""
        grid = self.grid
        own = {}
        for k, box in self.owned[net]:
            own.setdefault(k, []).append(box)
        usable = {}
        for k, metal in enumerate(METALS):
            for name, extents in self.kinds[k].items():
                mine = grid.zeros()
                for box in own.get(k, []):
                    spacing = metal.wide_spacing if min(box.width(), box.height()) > WIDE else metal.spacing
                    grid.mark(mine, box, extents, spacing)
                usable[k, name] = self.counts[k][name] - mine == 0
        shape = grid.shape
        cell = np.zeros(shape, dtype=bool)
        east = np.zeros(shape, dtype=bool)
        north = np.zeros(shape, dtype=bool)
        via = np.zeros(shape, dtype=bool)
        for k, metal in enumerate(METALS):
            step = metal.step
            # the outer two cells stay shut, so that no move leaves the grid
            mask = np.zeros((grid.columns, grid.rows), dtype=bool)
            mask[2:-2:step, 2:-2:step] = True
            cell[k] = usable[k, "cell"] & mask
            east[k] = usable[k, "east"]
            north[k] = usable[k, "north"]
        for k in range(len(VIAS)):
            via[k] = cell[k] & cell[k + 1] & usable[k, "up"] & usable[k + 1, "down"]
        return cell.tobytes(), east.tobytes(), north.tobytes(), via.tobytes()

    def order(self):
        """Nets with the most pins first, then by name."""
        return sorted(self.nets, key=lambda net: (-len(self.nets[net]), net))

    def route(self):
        routes = {}
        for net in self.order():
            route = self.route_net(net)
            self.draw_net(route)
            routes[net] = route
        return Routing(self.grid, routes)

    def route_net(self, net):
        grid = self.grid
        pins = self.nets[net]
        cell, east, north, via = self.free(net)
        columns, rows = grid.columns, grid.rows
        plane = columns * rows
        route = Route(net, pins)
        reachable = [[grid.index(*c) for c in cells if cell[grid.index(*c)]] for cells in self.terminal_cells[net]]
        for pin, found in zip(pins, reachable):
            if not found:
                raise RoutingError(net, pins, f"every track cell of the pin {pin} is blocked")
        tree = set(reachable[0])
        waiting = {number: found for number, found in enumerate(reachable) if number > 0}

        def moves(index):
            k, rest = divmod(index, plane)
            metal = METALS[k]
            step = metal.step
            along_x = ALONG if metal.horizontal else ACROSS
            along_y = ACROSS if metal.horizontal else ALONG
            if step > 1:
                along_x = along_y = MET3
            hop = step * rows
            if east[index] and cell[index + hop]:
                yield index + hop, along_x
            if east[index - hop] and cell[index - hop]:
                yield index - hop, along_x
            if north[index] and cell[index + step]:
                yield index + step, along_y
            if north[index - step] and cell[index - step]:
                yield index - step, along_y
            if k + 1 < len(METALS) and via[index]:
                yield index + plane, VIA
            if k > 0 and via[index - plane]:
                yield index - plane, VIA

        while waiting:
            targets = {index: number for number, found in waiting.items() for index in found}
            boxes = []
            for found in waiting.values():
                spots = [divmod(index % plane, rows) for index in found]
                boxes.append((min(i for i, _ in spots), max(i for i, _ in spots),
                              min(j for _, j in spots), max(j for _, j in spots)))

            def estimate(index):
                i, j = divmod(index % plane, rows)
                return ALONG * min(max(0, left - i, i - right) + max(0, low - j, j - high)
                                   for left, right, low, high in boxes)

            best = {index: 0 for index in tree}
            parent = {}
            heap = [(estimate(index), 0, index) for index in sorted(tree)]
            heapq.heapify(heap)
            reached = None
            while heap:
                _, cost, index = heapq.heappop(heap)
                if cost > best[index]:
                    continue
                if index in targets:
                    reached = index
                    break
                for after, step_cost in moves(index):
                    total = cost + step_cost
                    if total < best.get(after, total + 1):
                        best[after] = total
                        parent[after] = index
                        heapq.heappush(heap, (total + estimate(after), total, after))
            if reached is None:
                joined = [str(pins[number]) for number in range(len(pins)) if number not in waiting]
                raise RoutingError(net, pins, f"no free path joins {', '.join(joined)} to the rest")

            path = [reached]
            while path[-1] in parent:
                path.append(parent[path[-1]])
            for index in path:
                route.cells.add(grid.cell(index))
            for first, second in zip(path, path[1:]):
                a, b = sorted((grid.cell(first), grid.cell(second)))
                if a[0] == b[0]:
                    route.links.add((a, b))
                else:
                    route.vias.add(a)
            number = targets[reached]
            tree.update(path)
            tree.update(waiting.pop(number))
        return route

    def draw_net(self, route):
        """The route's boxes, with gaps under the spacing inside the net filled, added to the obstacles."""
        grid = self.grid
        regions = {k: db.Region() for k in range(len(METALS))}
        for k, i, j in route.cells:
            x, y = grid.centre(i, j)
            half = METALS[k].half
            regions[k].insert(db.Box(x - half, y - half, x + half, y + half))
        for (k, i, j), (_, i2, j2) in route.links:
            half = METALS[k].half
            x, y = grid.centre(i, j)
            x2, y2 = grid.centre(i2, j2)
            regions[k].insert(db.Box(x - half, y - half, x2 + half, y2 + half))
        for k, i, j in sorted(route.vias):
            x, y = grid.centre(i, j)
            for metal, extents in ((k, self.kinds[k]["up"]), (k + 1, self.kinds[k + 1]["down"])):
                left, right, bottom, top = extents
                regions[metal].insert(db.Box(x + left, y + bottom, x + right, y + top))
            half = VIAS[k].cut // 2
            route.cuts.setdefault(VIAS[k].name, []).append(db.Box(x - half, y - half, x + half, y + half))
        for k, region in regions.items():
            if region.is_empty():
                continue
            # Gaps under the spacing between the net's own shapes, or between them and its pins' metal, are
            # notches to the rule deck, so they are filled.
            pins = db.Region([box for metal, box in self.owned[route.net] if metal == k])
            whole = (region + pins).merged()
            half = METALS[k].spacing // 2
            filled = whole.sized(half).sized(-half) - whole
            route.shapes[k] = (region + filled).merged()
            for box in boxes_of(route.shapes[k]):
                self.block(k, box)


def route(nets, placements, obstacles=()):
    """Route {net: [(instance, port)]} between the placed parts, and round obstacles given as (metal name, db.Box
    in nm)."""
    return Router(placements, nets, obstacles).route()
