import functools
from dataclasses import dataclass

import jinja2
from jinja2 import nodes

from ..layout.footprint import LAYOUT_KINDS, FootprintError, footprint_table
from ..layout.parts import part_areas
from ..netlist import ARRAY, CHAIN_COUNTS, TEMPLATES
from .ladder import EquationError

# The parts are drawn whole, rings included. The routing channels between them cost more, which is known only once
# the top generator draws the block.

# the parts that hold two or more of the template's groups
SHARED = {"ncell": ("mna", "mnb"), "pcell": ("mpa", "mpb"), ARRAY: tuple(CHAIN_COUNTS)}

# the template's drawing macros and what they draw
MACROS = {"fets": "transistor", "stack": "transistor", "chain": "resistor"}


@dataclass(frozen=True)
class Group:
    kind: str
    length: float
    units: int
    area: float


@dataclass(frozen=True)
class Area:
    """The groups by the template's prefix and the drawn parts by name."""

    groups: dict
    parts: dict

    @property
    def drawn(self):
        return sum(self.parts.values())

    @property
    def estimate(self):
        return self.drawn


# groups of the template

def entry(section, key, where):
    """A function of the sizing that gives [section] key."""
    def read(sizing):
        found = sizing.get(section)
        if found is None:
            raise EquationError(f"the sizing has no [{section}], which {where} reads")
        if not isinstance(found, dict):
            raise EquationError(f"the sizing's {section} is not a section, and {where} reads it")
        if key not in found:
            raise EquationError(f"the sizing's [{section}] has no {key}, which {where} reads")
        return found[key]
    return read


def value_of(node, where):
    """A function of the sizing that gives what the template reads at node."""
    if isinstance(node, nodes.Const):
        return lambda sizing: node.value
    if isinstance(node, nodes.Getattr) and isinstance(node.node, nodes.Name):
        return entry(node.node.name, node.attr, where)
    if isinstance(node, nodes.Mul):
        left, right = value_of(node.left, where), value_of(node.right, where)
        return lambda sizing: count_of(left(sizing), where) * count_of(right(sizing), where)
    if isinstance(node, nodes.Add):
        left, right = value_of(node.left, where), value_of(node.right, where)
        return lambda sizing: count_of(left(sizing), where) + count_of(right(sizing), where)
    raise EquationError(f"{where} reads its size in a form the area step cannot read")


def count_of(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise EquationError(f"{where}: {value!r} is not a whole number of units")
    return value


def length_of(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise EquationError(f"{where}: {value!r} is not a positive length")
    return float(value)


def statements(body, path):
    """(node, condition) of every macro and output of a template, an output inside an if taking that if's test as a
    function of the sizing, and None outside."""
    for node in body:
        if isinstance(node, (nodes.Macro, nodes.Output)):
            yield node, None
            continue
        if not isinstance(node, nodes.If) or node.elif_ or node.else_:
            raise EquationError(f"{path} line {node.lineno}: a statement outside the macros, which the area step "
                                "cannot count")
        test = value_of(node.test, f"the if on line {node.lineno}")
        for inner, condition in statements(node.body, path):
            if not isinstance(inner, nodes.Output) or condition is not None:
                raise EquationError(f"{path} line {inner.lineno}: a statement inside an if, which the area step "
                                    "cannot count")
            yield inner, test


def drawn_when(condition, count, prefix):
    """The count of a group, none while the condition reads zero."""
    if condition is None:
        return count
    return lambda sizing: count(sizing) if count_of(condition(sizing), f"the if around {prefix}") else 0


@functools.lru_cache(maxsize=8)
def template_groups(path):
    """(prefix, kind, length, count) of every group that a template draws, the last two as functions of a sizing."""
    if not path.is_file():
        raise EquationError(f"no template {path}")
    try:
        tree = jinja2.Environment(trim_blocks=True, lstrip_blocks=True).parse(path.read_text())
    except jinja2.TemplateSyntaxError as error:
        raise EquationError(f"{path} cannot be read: {error}") from None

    parameters, groups = {}, []
    for node, condition in statements(tree.body, path):
        if isinstance(node, nodes.Macro):
            parameters[node.name] = [argument.name for argument in node.args]
            continue
        for child in node.nodes:
            if isinstance(child, nodes.TemplateData):
                for line in child.data.splitlines():
                    if line.strip() and not line.lstrip().startswith(("*", ".")):
                        raise EquationError(f"{path}: {line.strip()!r} is a device outside the drawing macros")
                continue
            if not (isinstance(child, nodes.Call) and isinstance(child.node, nodes.Name)
                    and child.node.name in MACROS and child.node.name in parameters):
                raise EquationError(f"{path} line {child.lineno}: an output other than a drawing macro "
                                    f"({', '.join(MACROS)})")
            macro = child.node.name
            names = parameters[macro]
            if child.kwargs or child.dyn_args or child.dyn_kwargs or len(child.args) != len(names):
                raise EquationError(f"{path} line {child.lineno}: {macro} is called with other arguments than "
                                    f"{', '.join(names)}")
            arguments = dict(zip(names, child.args))
            prefix = arguments["prefix"]
            if not isinstance(prefix, nodes.Const):
                raise EquationError(f"{path} line {child.lineno}: a group without a fixed prefix")
            prefix = prefix.value
            if MACROS[macro] == "transistor":
                if not isinstance(arguments["kind"], nodes.Name) or arguments["kind"].name not in LAYOUT_KINDS:
                    raise EquationError(f"{path}: {prefix} is of a kind other than {', '.join(LAYOUT_KINDS)}")
                kind, length = arguments["kind"].name, value_of(arguments["length"], prefix)
            else:
                kind, length = "resistor", entry("resistor", "length", prefix)
            groups.append((prefix, kind, length, drawn_when(condition, value_of(arguments["count"], prefix), prefix)))
    prefixes = [group[0] for group in groups]
    repeated = sorted({prefix for prefix in prefixes if prefixes.count(prefix) > 1})
    if repeated:
        raise EquationError(f"{path} draws {', '.join(repeated)} more than once")
    return tuple(groups)


# area of a sizing

def unit_of(sizing, kind, prefix):
    found = sizing.get(kind)
    if not isinstance(found, dict):
        raise EquationError(f"the sizing has no [{kind}], which {prefix} is drawn of")
    for key in ("model", "width"):
        if key not in found:
            raise EquationError(f"the sizing's [{kind}] has no {key}, which {prefix} is drawn of")
    return found["model"], length_of(found["width"], f"[{kind}] width")


def members(name, groups):
    """The template's groups that a drawn part holds. The array holds those of its chains that the sizing draws."""
    held = SHARED.get(name, SHARED.get(name.removeprefix("por_"), (name.removeprefix("por_"),)))
    if name == ARRAY:
        return tuple(prefix for prefix in held if prefix in groups)
    return held


def area(sizing, footprints=None):
    """Every group that the template draws for this sizing, by prefix, the area of each drawn part, and the block's
    estimate. A part that holds two groups gives each its share of the part by units."""
    if footprints is None:
        footprints = footprint_table()
    if not isinstance(sizing, dict) or not isinstance(sizing.get("cell"), str):
        raise EquationError("the sizing names no cell")
    found = {}
    for prefix, kind, length, count in template_groups(TEMPLATES / f"{sizing['cell']}.spice.j2"):
        model, width = unit_of(sizing, kind, prefix)
        if model != footprints.models[kind]:
            raise EquationError(f"{prefix}: the sizing's [{kind}] is {model}, but the generators draw "
                                f"{footprints.models[kind]}")
        units = count_of(count(sizing), prefix)
        if not units:
            continue
        length = length_of(length(sizing), prefix)
        if not any(key[0] == kind and key[1] == width for key in footprints.areas):
            raise EquationError(f"{prefix}: no {kind} footprint of width {width} um in the unit list")
        if kind == "resistor" and not any(key[0] == kind and key[2] == length for key in footprints.areas):
            raise EquationError(f"{prefix}: no resistor unit of length {length} um in the unit list")
        found[prefix] = (kind, length, units, None)

    try:
        drawn = part_areas(sizing)
    except (ValueError, FootprintError) as error:
        raise EquationError(str(error)) from None
    for name, part_area in drawn.items():
        held = members(name, found)
        total = sum(found[prefix][2] for prefix in held)
        for prefix in held:
            kind, length, units, _ = found[prefix]
            found[prefix] = (kind, length, units, part_area * units / total)
    missing = sorted(prefix for prefix, entry in found.items() if entry[3] is None)
    if missing:
        raise EquationError(f"no part draws {', '.join(missing)}")
    return Area({prefix: Group(*entry) for prefix, entry in found.items()}, drawn)


def report(found):
    lines = [f"{'part':14s} {'units':>5s} {'area um2':>9s}"]
    for name, part_area in found.parts.items():
        lines.append(f"{name:14s} {sum(found.groups[prefix].units for prefix in members(name, found.groups)):5d} "
                     f"{part_area:9.1f}")
    lines.append(f"parts {found.drawn:.1f} um2 drawn, rings included, before routing")
    return "\n".join(lines)
