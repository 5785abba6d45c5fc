import re
from pathlib import Path

import numpy as np

from .log import SpiceError, values

# A node further than this outside the rails is a solution of the models, not of the circuit. The poly resistor's
# body resistance turns negative past about 230 V across a 20 um unit.
MARGIN = 1.0
# the lowest and highest voltage of the threshold cells' resistor nodes, printed by every bench
EXTREMES = ("cell_low_v", "cell_high_v")
SUPPLY = re.compile(r"(?im)^\.param\s+(?:.*\s)?vdd\s*=\s*([-+.\deE]+)")
START = "Initial Transient Solution"
SWEPT_SUPPLY = "v(vdd)"


class RailError(SpiceError):
    pass


def initial_solution(log):
    """{node: volts} of the table ngspice prints at the start of a transient."""
    lines = log.splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip() == "Initial Transient Solution"]
    if not starts:
        raise RailError("the log holds no initial transient solution")
    rows = iter(lines[starts[0] + 1:])
    for line in rows:
        if line.split()[:2] == ["Node", "Voltage"]:
            break
    else:
        raise RailError("the initial transient solution has no node table")
    next(rows, None)
    found = {}
    for line in rows:
        words = line.split()
        if not words:
            break
        if len(words) != 2:
            raise RailError(f"unreadable line in the initial transient solution: {line.strip()}")
        name, text = words
        try:
            value = float(text)
        except ValueError:
            raise RailError(f"unreadable line in the initial transient solution: {line.strip()}") from None
        if "#branch" not in name:
            found[name] = value
    if not found:
        raise RailError("the initial transient solution lists no node")
    return found


def outside_rails(solution, vdd, margin=MARGIN):
    """The node furthest outside 0 to vdd by more than margin, as (node, volts), or None."""
    worst, distance = None, margin
    for name, value in solution.items():
        beyond = max(-value, value - vdd)
        if beyond > distance:
            worst, distance = (name, value), beyond
    return worst


def astray(log, vdd, extremes, margin=MARGIN, start=True):
    """Why a run left the rails, or None: a node of its initial transient solution, when start asks for it, or one
    of the named extremes of the threshold cells' resistor nodes over the run, each of which must be printed."""
    if start:
        node = outside_rails(initial_solution(log), vdd, margin)
        if node:
            return f"the transient starts with {node[0]} at {node[1]:.4g} V"
    if not extremes:
        return None
    printed = values(log)
    missing = [name for name in extremes if name not in printed]
    if missing:
        raise RailError(f"the run printed no {', '.join(missing)}")
    node = outside_rails({name: printed[name] for name in extremes}, vdd, margin)
    if node:
        return f"the threshold cells' resistor nodes reach {node[1]:.4g} V ({node[0]})"
    return None


def problem(log, vdd, margin=MARGIN):
    """Why a bench run left the rails, or None, read from its initial transient solution and from both extremes."""
    return astray(log, vdd, EXTREMES, margin)


def supply(deck):
    """The vdd that a deck's .param lines give, which must be one value."""
    found = {float(value) for value in SUPPLY.findall(deck)}
    if len(found) != 1:
        raise RailError(f"the deck gives vdd {len(found)} values, not one")
    return found.pop()


def run_problem(folder, margin=MARGIN):
    """problem() of one run folder that signoff left, with the rails from its own deck."""
    folder = Path(folder)
    for name in ("run.log", "run.sp"):
        if not (folder / name).is_file():
            raise RailError(f"{folder} holds no {name}")
    return problem((folder / "run.log").read_text(), supply((folder / "run.sp").read_text()), margin)


def run_check(deck, log, margin=MARGIN):
    """Why a run of the deck left the rails, or None. The runner reads every log by it.

    A transient's initial solution is held within the rails whenever the log holds one, and each extreme of the
    threshold cells' resistor nodes that the deck names must be printed and within the rails. The rails are 0 V and
    the deck's vdd.
    """
    named = [name for name in EXTREMES if name in deck.lower()]
    if START not in log and not named:
        return None
    return astray(log, supply(deck), named, margin, start=START in log)


def swept_check(vectors, margin=MARGIN):
    """Why a sweep's node voltages left the rails, or None. Every voltage read of a node inside a subcircuit is held
    within 0 V and v(vdd) at each point. The bench's own top-level nodes, such as a difference of two voltages,
    are not held, and a sweep that reads no v(vdd) has no rails to hold."""
    if SWEPT_SUPPLY not in vectors:
        return None
    vdd = np.atleast_1d(np.asarray(vectors[SWEPT_SUPPLY], float))
    for name, vector in vectors.items():
        if not re.fullmatch(r"v\(x[^)]*\.[^)]*\)", name.lower()):
            continue
        node = np.atleast_1d(np.asarray(vector, float))
        if node.shape != vdd.shape:
            raise RailError(f"{name} has {node.size} points and v(vdd) {vdd.size}")
        beyond = np.maximum(-node, node - vdd)
        worst = int(np.argmax(beyond))
        if beyond[worst] > margin:
            return f"at vdd = {vdd[worst]:.4f} V the sweep has {name} at {node[worst]:.4g} V, outside the rails"
    return None
