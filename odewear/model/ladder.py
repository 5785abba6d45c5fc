import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from ..kit import RESISTOR, Corner, temperature_factor

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?P<suffix>meg|mil|[tgkmunpfa])?[a-z]*"
                   r"|(?P<name>[a-z_][\w]*)|(?P<operator>\*\*|[-+*/(),<>]))")
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=(?!=)")
PROBE = re.compile(r"\bv\(\s*(\w+)\s*,\s*(\w+)\s*\)", re.I)


class EquationError(RuntimeError):
    pass


# the kit's expressions

@functools.lru_cache(maxsize=64)
def model_cards(path):
    """The lines of a model file, with comments dropped line by line before continuation lines are joined.

    The kit writes a comment after a semicolon on a continued line, so dropping comments after the join would
    swallow the parameters that follow it.
    """
    joined = []
    for line in Path(path).read_text().splitlines():
        line = line.split(";", 1)[0].rstrip()
        if line.lstrip().startswith("*") or not line.strip():
            continue
        if line.startswith("+"):
            if joined:
                joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return tuple(joined)


def assignments(text):
    """The name = value pairs of a card, in order, and the words before the first of them."""
    parts = ASSIGNMENT.split(text)
    found = {}
    for name, value in zip(parts[1::2], parts[2::2]):
        found[name.lower()] = value.strip()
    return parts[0].split(), found


def draw(mean, deviation, sigmas, scale):
    return mean + scale * deviation / sigmas


class Expressions:
    """The kit's parameters, evaluated as ngspice does, with every statistical function at its mean.

    A draw of d puts each AGAUSS at d of its standard deviations, which gives the one-sigma shift of an
    expression whose only draw is a mismatch term.
    """

    def __init__(self, definitions, draw_scale=0.0):
        self.definitions = dict(definitions)
        self.draw_scale = draw_scale
        self._values = {}
        self._compiled = {}
        self._functions = self.functions()

    def functions(self):
        scale = self.draw_scale
        return {"sqrt": np.sqrt, "log": np.log, "exp": np.exp, "tanh": np.tanh, "abs": np.abs, "min": np.minimum,
                "max": np.maximum, "pow": np.power, "agauss": lambda mean, deviation, sigmas: draw(mean, deviation, sigmas, scale),
                "gauss": lambda mean, relative, sigmas: mean * (1 + scale * relative / sigmas)}

    def value(self, name, seen=()):
        name = name.lower()
        if name in self._values:
            return self._values[name]
        if name not in self.definitions:
            raise EquationError(f"the kit defines no parameter {name}")
        if name in seen:
            raise EquationError(f"parameter {name} is defined in terms of itself")
        found = self.evaluate(self.definitions[name], seen=seen + (name,))
        self._values[name] = found
        return found

    def evaluate(self, text, local=None, seen=()):
        """The value of an expression; the names in local are lower case, as the kit's names are read."""
        local = local or {}
        code, names = self.compile(text)
        values = {name: self.value(name, seen) for name in names if name not in local}
        try:
            return eval(code, {"__builtins__": {}}, {"functions": self._functions, "local": local, "values": values})
        except (TypeError, ZeroDivisionError, KeyError) as error:
            raise EquationError(f"cannot evaluate the kit expression {text!r}: {error}") from None

    def compile(self, text):
        if text in self._compiled:
            return self._compiled[text]
        source = PROBE.sub(lambda match: f"v__{match[1].lower()}__{match[2].lower()}", text.strip().strip("'\""))
        source = source.replace("{", "(").replace("}", ")").lower()
        python, names, position = [], set(), 0
        while position < len(source):
            match = TOKEN.match(source, position)
            if not match or match.end() == position:
                if not source[position:].strip():
                    break
                raise EquationError(f"cannot read the kit expression {source!r} at {source[position:position + 12]!r}")
            position = match.end()
            if match["number"]:
                python.append(repr(float(match["number"]) * SUFFIXES.get(match["suffix"] or "", 1.0)))
            elif match["name"] in self._functions:
                python.append(f"functions[{match['name']!r}]")
            elif match["name"]:
                # a subcircuit's own parameter shadows a global one of the same name
                python.append(f"(local[{match['name']!r}] if {match['name']!r} in local else values[{match['name']!r}])")
                names.add(match["name"])
            else:
                python.append(match["operator"])
        try:
            code = compile(" ".join(python), "<kit expression>", "eval")
        except SyntaxError as error:
            raise EquationError(f"cannot read the kit expression {source!r}: {error}") from None
        self._compiled[text] = (code, names)
        return code, names

    def drawn(self, scale):
        return Expressions(self.definitions, scale)


def top_level_parameters(path):
    found, depth = {}, 0
    for card in model_cards(path):
        keyword = card.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword == ".param" and depth == 0:
            found.update(assignments(card[len(".param"):])[1])
    return found


def corner_parameters(kit, corner, mismatch=False):
    """Every top-level parameter of a corner's model section, later definitions winning, as ngspice reads them."""
    found = {}
    for line in kit.models(corner, mismatch):
        keyword = line.split()[0].lower()
        if keyword == ".param":
            found.update(assignments(line[len(".param"):])[1])
        elif keyword == ".include":
            found.update(top_level_parameters(line.split(maxsplit=1)[1]))
    return found


@dataclass
class Subcircuit:
    name: str
    path: Path
    defaults: dict
    parameters: dict
    instances: dict
    models: dict


def subcircuit(kit, corner, name):
    """A subcircuit of the corner's model files: its defaults, .param cards, instance cards and .model cards."""
    for path in kit.model_files(corner):
        cards = model_cards(path)
        starts = [number for number, card in enumerate(cards) if re.match(rf"\.subckt\s+{name}\s", card + " ", re.I)]
        if starts:
            break
    else:
        raise EquationError(f"kit {kit.name} defines no subcircuit {name}")

    header = assignments(cards[starts[0]])[1]
    parameters, instances, models = {}, {}, {}
    for card in cards[starts[0] + 1:]:
        keyword = card.split()[0].lower()
        if keyword == ".ends":
            break
        if keyword == ".param":
            parameters.update(assignments(card[len(".param"):])[1])
        elif keyword == ".model":
            words, values = assignments(card)
            models[words[1].lower()] = values
        elif not keyword.startswith("."):
            words, values = assignments(card)
            instances[words[0].lower()] = (words, values)
    return Subcircuit(name, path, header, parameters, instances, models)


def local_values(expressions, circuit, instance):
    """The subcircuit's own parameters for one instance, evaluated in order.

    The instance's values win over the subcircuit's .param cards of the same name, as ngspice reads the kit's
    transistors, whose .param card gives l = 1 and w = 1 only as defaults.
    """
    given = {key.lower(): float(value) for key, value in instance.items()}
    local = {key.lower(): expressions.evaluate(value) for key, value in circuit.defaults.items()}
    local.update(given)
    for key, value in circuit.parameters.items():
        if key not in given:
            local[key] = expressions.evaluate(value, local)
    return local


# resistor units

@dataclass
class Unit:
    """One xhigh_po unit at one corner, from the kit's subcircuit: heads, body and its two voltage coefficients."""

    corner: Corner
    width: float
    length: float
    head: float
    body: float
    drop_coefficients: dict
    substrate_terms: dict
    body_expression: str
    body_coefficients: dict
    head_coefficients: dict
    expressions: Expressions
    local: dict
    body_sigma: float
    head_sigma: float

    def body_at(self, upper, drop):
        """The body as ngspice reads it, with its r1 end `upper` above the substrate and `drop` across it."""
        local = dict(self.local, v__sub__r1=-np.asarray(upper, dtype=float), v__t1__t2=np.asarray(drop, dtype=float))
        return self.expressions.evaluate(self.body_expression, local)

    def substrate_factor(self, upper):
        """The body's factor from the kit's sub1 to sub5 terms, against the same unit with its r1 end on the substrate."""
        terms = self.substrate_terms
        def factor(voltage):
            return terms["sub1"] + terms["sub2"] * np.tanh(terms["sub3"] * (np.minimum(-2 * voltage, terms["sub4"]) + terms["sub5"]))
        return factor(np.asarray(upper, dtype=float)) / factor(0.0)

    def temperature_factor(self, part, temp):
        coefficients = self.body_coefficients if part == "body" else self.head_coefficients
        return temperature_factor(temp, coefficients["tc1"], coefficients["tc2"], coefficients["tnom"])

    def resistance(self, upper, drop, restored=False, temp=None):
        """One unit with its r1 end `upper` volts above the substrate and `drop` across it.

        ngspice applies the heads' temperature coefficient and drops the body's, since the body is a behavioural
        resistor, so restored puts the body's back.
        """
        temp = self.corner.temp if temp is None else temp
        drop = np.abs(np.asarray(drop, dtype=float))
        heads = 2 * self.head * self.temperature_factor("head", temp)
        body = self.body_at(upper, drop * self.body / (self.body + 2 * self.head))
        if restored:
            body = body * self.temperature_factor("body", temp)
        return body + heads

    def head_share(self, restored=False, temp=None):
        temp = self.corner.temp if temp is None else temp
        heads = 2 * self.head * self.temperature_factor("head", temp)
        return heads / float(self.resistance(0.0, 0.0, restored, temp))

    def sigma(self):
        """Relative standard deviation of one unit from the kit's mismatch terms of the body and both heads."""
        heads = self.head * self.temperature_factor("head", self.corner.temp)
        return math.hypot(self.body_sigma * self.body, math.sqrt(2) * self.head_sigma * heads) / (self.body + 2 * heads)


def read_unit(kit, corner, width, length, model=RESISTOR):
    circuit = subcircuit(kit, corner, model)
    expressions = Expressions(corner_parameters(kit, corner))
    instance = {"w": width, "l": length, "mult": 1.0}
    try:
        local = local_values(expressions, circuit, instance)
        body_card = circuit.instances["rbody"]
        head_cards = [circuit.instances[name] for name in circuit.instances if name.startswith("rend")]
    except KeyError as error:
        raise EquationError(f"{model} in {circuit.path.name} has no {error.args[0]}") from None
    if len(head_cards) != 2 or any(len(words) < 4 for words, _ in head_cards + [body_card]):
        raise EquationError(f"{model} in {circuit.path.name} does not have two heads and one body")
    if body_card[0][1:3] != ["t1", "t2"]:
        raise EquationError(f"{model} in {circuit.path.name}: the body does not run from t1 to t2")

    def coefficients(card):
        name = card[0][3].lower()
        if name not in circuit.models:
            raise EquationError(f"{model} in {circuit.path.name} names no model {name}")
        values = circuit.models[name]
        missing = {"tc1", "tc2", "tnom"} - set(values)
        if missing:
            raise EquationError(f"{model} in {circuit.path.name}: model {name} has no {', '.join(sorted(missing))}")
        return {key: float(expressions.evaluate(values[key], local)) for key in ("tc1", "tc2", "tnom")}

    body_expression = body_card[1]["r"]
    head = float(expressions.evaluate(head_cards[0][1]["r"], local))
    if not math.isclose(head, float(expressions.evaluate(head_cards[1][1]["r"], local)), rel_tol=1e-12):
        raise EquationError(f"{model} in {circuit.path.name}: the two heads differ")
    body = float(expressions.evaluate(body_expression, dict(local, v__sub__r1=0.0, v__t1__t2=0.0)))
    substrate = {key: float(local[key]) for key in ("sub1", "sub2", "sub3", "sub4", "sub5")}

    # the mismatch terms as the corner's _mm section switches them on, one sigma each
    mismatch = Expressions(corner_parameters(kit, corner, mismatch=True))
    plain, shifted = local_values(mismatch, circuit, instance), local_values(mismatch.drawn(1.0), circuit, instance)
    body_sigma = float(shifted["rbody"] / plain["rbody"] - 1)
    head_sigma = float(shifted["rhead"] / plain["rhead"] - 1)
    unit = Unit(corner, width, length, head, body, {key: local[key] for key in ("bp2", "bq2", "efac")}, substrate,
                body_expression, coefficients(body_card), coefficients(head_cards[0]), expressions, local, body_sigma, head_sigma)
    if not math.isclose(float(unit.body_at(0.0, 0.0)), float(local["rbody"]) * 1.0, rel_tol=1e-9):
        raise EquationError(f"{model} in {circuit.path.name}: the body expression does not reduce to rbody at zero bias")
    return unit


# chains of units

def chain(unit, count, first, last, restored=False, scale=1.0, steps=3):
    """Current from the chain's first node to its last through `count` units, and the node voltages.

    Each unit's r1 end is towards the last node, as the template's chains connect them, and the kit's
    substrate term reads the voltage of that end. The node voltages come from a few steps of the fixed point.
    scale multiplies every unit, or each unit when it is a sequence.
    """
    if count < 1:
        raise EquationError(f"a chain of {count} units")
    nodes = np.linspace(first, last, count + 1)
    for _ in range(steps):
        resistances = unit.resistance(nodes[1:], np.diff(nodes), restored) * np.asarray(scale, dtype=float)
        total = float(np.sum(resistances))
        nodes = first + (last - first) * np.concatenate([[0.0], np.cumsum(resistances) / total])
    return (first - last) / total, nodes


@dataclass
class Taps:
    vdd: float
    closed: bool
    tap_n: float
    group: float
    tap_p: float
    current: float
    switch_current: float
    switch_resistance: float
    ideal_n: float
    ideal_p: float
    head_share: float

    @property
    def ratio_n(self):
        return self.tap_n / self.vdd

    @property
    def ratio_p(self):
        return self.tap_p / self.vdd


SECTIONS = ("bottom", "offset", "group", "top")


def taps(unit, counts, vdd, switch=None, restored=False, scales=None):
    """The ladder's taps at a supply: bottom units to tap_n, offset units to the group node, the group to tap_p,
    and top units to vdd.

    switch(group, tap_p) is the current from tap_p to the group node through the switch, none when it is open.
    scales multiplies each section, for mismatch.
    """
    bottom, offset, group, top = (int(counts[key]) for key in SECTIONS)
    scale = {name: (scales or {}).get(name, 1.0) for name in SECTIONS}
    lower = np.array([scale["bottom"]] * bottom + [scale["offset"]] * offset)

    def below(node):
        current, nodes = chain(unit, bottom + offset, 0.0, node, restored, lower)
        return -current, nodes

    def above(node, current):
        # the top section's current falls as tap_p rises, so one tap_p carries the current from below
        if -chain(unit, top, node, vdd, restored, scale["top"])[0] < current:
            return None
        return brentq(lambda high: -chain(unit, top, high, vdd, restored, scale["top"])[0] - current, node, vdd, xtol=1e-12)

    def error(node):
        current = below(node)[0]
        tap_p = above(node, current)
        if tap_p is None:
            return -current
        through = -chain(unit, group, node, tap_p, restored, scale["group"])[0]
        return through + (switch(node, tap_p) if switch else 0.0) - current

    shorted = vdd * (bottom + offset) / (bottom + offset + top)
    node = brentq(error, 1e-6 * vdd, shorted * (1 + 1e-3), xtol=1e-12)
    current, nodes = below(node)
    tap_p = above(node, current)
    tap_p = node if tap_p is None else tap_p
    closed = switch(node, tap_p) if switch else 0.0
    total = bottom + offset + group + top
    shunted = total - group if switch else total
    return Taps(vdd, switch is not None, float(nodes[bottom]), node, tap_p, current, closed,
                (tap_p - node) / closed if closed > 0 else math.inf, bottom / shunted,
                (shunted - top) / shunted, unit.head_share(restored))


def ratio_sigma(unit_sigma, counts):
    """Relative sigma of the closed ladder's two tap ratios from independent units, the larger of the two.

    A ratio k = R_low / (R_low + R_high) moves by (1 - k) times the difference of the two parts' relative changes.
    """
    low_n, high_n = counts["bottom"], counts["offset"] + counts["top"]
    low_p, high_p = counts["bottom"] + counts["offset"], counts["top"]
    spread = []
    for low, high in ((low_n, high_n), (low_p, high_p)):
        ratio = low / (low + high)
        spread.append((1 - ratio) * unit_sigma * math.sqrt(1 / low + 1 / high))
    return max(spread)
