import math
import sys
import time

from ..ladder import EquationError
from .engine import Engine
from .figures import evaluate

_equations = {}


def engine_of(tables):
    if _equations.get("folder") != str(tables):
        started = time.process_time()
        _equations.update(folder=str(tables), engine=Engine(tables))
        print(f"tables and kit read in {time.process_time() - started:.1f} core s", file=sys.stderr, flush=True)
    return _equations["engine"]


def equation_trips(sizings, corners, workers, tables="build/lut", reasons=None, nodes=None):
    """The fast equations' falling and rising trip of each sizing at each corner, by (candidate index, corner name),
    and the processor time they took for every figure that the search holds, solved together in this process.

    workers is not used, since the equations run on one core. A failed candidate-corner reads (nan, nan), and its
    reason goes into reasons. The nodes at the trips go into nodes.
    """
    engine = engine_of(tables)
    start = time.process_time()
    found = evaluate(engine, sizings, [corner.name for corner in corners])
    elapsed = time.process_time() - start
    trips = {}
    for index, figures in enumerate(found):
        for corner in corners:
            figure = figures[corner.name]
            trips[index, corner.name] = (figure.fall_v, figure.rise_v)
            if nodes is not None and figure.nodes:
                nodes[index, corner.name] = figure.nodes
            if figure.failures and reasons is not None:
                reasons[index, corner.name] = "; ".join(figure.failures)
    return trips, elapsed


def largest(differences):
    """The (key, difference) of greatest magnitude in {key: difference}, or None when there is none."""
    best = None
    for key, value in differences.items():
        if not math.isfinite(value):
            raise EquationError(f"the difference at {key} is {value!r}")
        if best is None or abs(value) > abs(best[1]):
            best = (key, value)
    return best
