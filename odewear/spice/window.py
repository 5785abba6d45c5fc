import math
import re
import sys

import numpy as np

from ..kit import Kit, cards
from .log import SpiceError
from .runner import Pool, Request

HALF_WIDTH = 0.003
# a window with no crossing is swept again this wide, for trips that the equations place further off
WIDE_HALF_WIDTH = 0.035
# a step of 1 mV puts the crossing within 0.07 mV of one found in steps of 0.1 mV
STEP = 1e-3
VECTORS = ("v(vdd)", "v(select)", "v(half)")
# the threshold cells' resistor nodes, which leave the rails in a solution of the poly resistor's model
GUESSED = ("en", "xn", "ep", "xp")
RAILS = tuple(f"v(xb.{name})" for name in GUESSED)
REFERENCE = re.compile(r"(?<![\w.])([A-Za-z_]\w*)\b(?!\s*\()")
DEFINED = re.compile(r"(\w+)\s*=")

# The block's supply sweeps a window round the falling trip with rst_n forced high, then the same width round
# the rising trip with rst_n forced low, as the outer sweep of select goes from 0 to 1. In the HSPICE-compatible
# mode ngspice solves every point of a DC sweep afresh from its initial junction voltages, so each point starts
# from nodesets on the threshold cells' resistor nodes, which hold the equations' voltages there.
BODY = """
.param fall_centre=2.7 rise_centre=2.8 {guesses}
vstep step 0 0
vcentre centre step {{fall_centre}}
eshift vdd centre select 0 {{rise_centre-fall_centre}}
vselect select 0 0
brst rst 0 v=v(vdd)*(1-v(select))
xb vdd 0 rst por
bhalf half 0 v=v(xb.gain)-v(vdd)/2
.nodeset {nodesets}
""".format(guesses=" ".join(f"guess_{name}=0" for name in GUESSED),
           nodesets=" ".join(f"v(xb.{name})={{guess_{name}}}" for name in GUESSED))


class WindowError(SpiceError):
    pass


class NoCrossing(WindowError):
    """A window in which the gain node crosses vdd / 2 a number of times other than once."""

    def __init__(self, text, count):
        super().__init__(text)
        self.count = count


class ConditionalKit(Kit):
    """The kit's corners for decks that hold .if blocks.

    ngspice keeps every model card of a deck with an .if, where it would otherwise drop the unused ones, and
    some of the kit's capacitor cards name parameters that the kit never defines, so the load fails. Those
    parameters are set to 0 ahead of the models. No device of the block uses those cards.
    """

    def __init__(self, name=None, root=None):
        super().__init__(name, root)
        self._undefined = {}

    def undefined(self, corner, mismatch=False):
        key = (corner, mismatch)
        if key not in self._undefined:
            defined, wanted = set(), set()
            for line in super().header(corner, mismatch=mismatch).splitlines():
                if line.lower().startswith(".param"):
                    defined |= {name.lower() for name in DEFINED.findall(line[len(".param"):])}
            for path in self.model_files(corner, mismatch):
                inside = False
                for line in cards(path):
                    keyword = line.split()[0].lower()
                    if keyword == ".subckt":
                        inside = True
                    elif keyword == ".ends":
                        inside = False
                    elif inside:
                        continue
                    elif keyword == ".param":
                        defined |= {name.lower() for name in DEFINED.findall(line[len(".param"):])}
                    elif keyword == ".model":
                        for expression in re.findall(r"\{([^}]*)\}", line):
                            wanted |= {name.lower() for name in REFERENCE.findall(expression)}
            self._undefined[key] = sorted(wanted - defined)
        return self._undefined[key]

    def header(self, corner, seed=None, mismatch=None):
        mismatch = seed is not None if mismatch is None else mismatch
        missing = self.undefined(corner, mismatch)
        lines = [f".param {' '.join(f'{name}=0' for name in missing[start:start + 10])}"
                 for start in range(0, len(missing), 10)]
        return "".join(line + "\n" for line in lines) + super().header(corner, seed, mismatch)


def body(netlist):
    return netlist.rstrip() + "\n" + BODY


def guesses(nodes):
    """The initial guess of each window's points: the mean of the equations' node voltages at the two trips, which
    differ by about the hysteresis at the pmos cell and by little at the nmos cell."""
    missing = [f"{which} {name}" for which in ("fall", "rise") for name in GUESSED if name not in nodes.get(which, {})]
    if missing:
        raise WindowError(f"the equations give no node voltage for {', '.join(missing)}")
    return {name: (nodes["fall"][name] + nodes["rise"][name]) / 2 for name in GUESSED}


def request(parameters, fall, rise, nodes, half_width=HALF_WIDTH, step=STEP):
    """One candidate at one corner: its parameters, windows centred on the predicted trips, and the equations'
    nodes at the trips as the initial guess of every point."""
    start = {f"guess_{name}": float(value) for name, value in guesses(nodes).items()}
    return Request(parameters={**parameters, "fall_centre": float(fall), "rise_centre": float(rise), **start},
                   analyses=(f"dc vstep {-half_width!r} {half_width!r} {step!r} vselect 0 1 1",),
                   vectors=(*VECTORS, *RAILS))


def crossing(x, y):
    """The x at which y goes through zero, by linear interpolation; a window with none or several is an error."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size < 2 or x.shape != y.shape or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise WindowError(f"a window of {x.size} points cannot be read")
    above = y > 0
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if changes.size != 1:
        raise NoCrossing(f"the gain node crosses vdd / 2 {changes.size} times between {x[0]:.4f} V and {x[-1]:.4f} V",
                         changes.size)
    index = changes[0]
    return float(x[index] + y[index] / (y[index] - y[index + 1]) * (x[index + 1] - x[index]))


def trips(values):
    """The falling and rising trip from the vectors of one request. The runner has already held the threshold
    cells' resistor nodes within the rails at every point."""
    if not all(name in values for name in (*VECTORS, *RAILS)):
        raise WindowError(f"the sweep returned {', '.join(sorted(values)) or 'no vectors'}, not "
                          f"{', '.join((*VECTORS, *RAILS))}")
    vdd, select, half, *nodes = (np.atleast_1d(np.asarray(values[name], float)) for name in (*VECTORS, *RAILS))
    if not all(vector.shape == vdd.shape for vector in (select, half, *nodes)):
        raise WindowError("the sweep's vectors differ in length")
    windows = [np.isclose(select, level, atol=1e-9) for level in (0.0, 1.0)]
    for level, inside in zip((0, 1), windows):
        if inside.sum() < 2:
            raise WindowError(f"the sweep has {int(inside.sum())} points with select at {level}")
    return tuple(crossing(vdd[inside], half[inside]) for inside in windows)


def say(text):
    print(text, file=sys.stderr, flush=True)


def spice_trips(netlist, settings, centres, corners, workers, folder, step=STEP, nodes=None):
    """ngspice's trips of each candidate at each corner, from windows round the centres, in batch sessions.

    Each corner loads its models once and runs every candidate's request, each with its own windows and with the
    equations' nodes at its trips as the initial guess. A candidate whose window shows no crossing is swept again in
    wider windows. Returns the trips, the failures with their reasons, and the seconds spent loading and solving,
    summed over the workers.
    """
    nodes = nodes or {}
    measured, failures = {}, {}
    widened = 0
    waiting = []
    for corner in corners:
        for index in range(len(settings)):
            fall, rise = centres.get((index, corner.name), (math.nan, math.nan))
            if not (math.isfinite(fall) and math.isfinite(rise)):
                failures[index, corner.name] = "the equations gave no trip to centre the window on"
            elif (index, corner.name) not in nodes:
                failures[index, corner.name] = "the equations gave no node voltages to start the windows from"
            else:
                waiting.append((index, corner.name))

    with Pool(body(netlist), corners, kit=ConditionalKit(), workers=workers, folder=folder,
              title="odewear bench") as pool:
        for half_width in (HALF_WIDTH, WIDE_HALF_WIDTH):
            requests = {corner.name: [] for corner in corners}
            for index, name in waiting:
                requests[name].append(request(settings[index], *centres[index, name], nodes[index, name],
                                              half_width=half_width, step=step))
            found = pool.run_each(requests, corners)
            missed = []
            for corner in corners:
                for (index, name), result in zip([key for key in waiting if key[1] == corner.name], found[corner.name]):
                    if not result.ok:
                        failures[index, name] = f"{result.reason} ({result.log})"
                        continue
                    try:
                        measured[index, name] = trips(result.values)
                    except NoCrossing as error:
                        if half_width == WIDE_HALF_WIDTH:
                            failures[index, name] = str(error)
                        else:
                            missed.append((index, name))
                    except WindowError as error:
                        failures[index, name] = str(error)
            waiting = missed
            if not waiting:
                break
            widened = len(waiting)
            say(f"{widened} candidate-corners swept again in windows of {2000 * WIDE_HALF_WIDTH:g} mV")
        clock = {"loading": pool.loading, "solving": pool.solving, "loads": pool.loads, "widened": widened}
    return measured, failures, clock
