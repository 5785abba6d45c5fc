import math
from dataclasses import dataclass, field

import numpy as np

from ..equations import HOLD_CORNERS, HOLD_SUPPLY, QUIESCENT_SUPPLY
from ..ladder import EquationError
from .currents import held
from .devices import Row
from .rows import Rows
from .sigma import trip_sigmas
from .timing import timing_figures


@dataclass
class Figures:
    corner: str
    fall_v: float = math.nan
    rise_v: float = math.nan
    hyst_mv: float = math.nan
    idd_ua: float = math.nan
    idd_restored_ua: float = math.nan
    fall_restored_v: float = math.nan
    parts_ua: dict = field(default_factory=dict)
    parts_restored_ua: dict = field(default_factory=dict)
    sigma_mv: float = math.nan
    sigma_parts_mv: dict = field(default_factory=dict)
    hold: dict = field(default_factory=dict)
    timing: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    nodes: dict = field(default_factory=dict)


def evaluate(engine, sizings, corners=None, sigma=True, hold=True, timing=True):
    """Every figure of the hand equations for each sizing at each corner, solved together: one list a sizing of
    one Figures a corner. A row that fails leaves its figures at nan and its reason in failures."""
    names = list(engine.corners) if corners is None else list(corners)
    unknown = [name for name in names if name not in engine.corners]
    if unknown:
        raise EquationError(f"no corner {', '.join(unknown)} in the corner list")
    chosen = [engine.corners[name] for name in names]
    found = [{corner.name: Figures(corner.name) for corner in chosen} for _ in sizings]

    def note(rows, keys, what):
        for row, (number, name) in zip(range(rows.count), keys):
            if rows.failed[row]:
                found[number][name].failures.append(f"{what}: {rows.reasons[row]}")
            elif rows.outside[row]:
                found[number][name].failures.append(f"{what}: a device left its table")

    # trips, falling and rising, and falling with the coefficient restored
    keys, rows, closed = [], [], []
    for number, sizing in enumerate(sizings):
        for corner in chosen:
            for shut, restored in ((True, False), (False, False), (True, True)):
                keys.append((number, corner.name))
                rows.append(Row(sizing, corner, restored))
                closed.append(shut)
    solved = Rows(engine, rows)
    trips = solved.trip(np.array(closed)).reshape(-1, 3)
    note(solved, keys, "trip")
    solved_trips, keys_trips = solved, keys
    for (number, name), (fall, rise, restored) in zip(keys[::3], trips):
        figures = found[number][name]
        figures.fall_v, figures.rise_v, figures.fall_restored_v = float(fall), float(rise), float(restored)
        figures.hyst_mv = 1000 * (figures.rise_v - figures.fall_v)

    # the nodes at each plain trip, the initial guesses of ngspice's windowed sweeps
    plain = np.array([index % 3 != 2 for index in range(len(keys))])
    tripped = plain & np.isfinite(trips.reshape(-1)) & ~solved.failed
    if np.any(tripped):
        part = solved.subset(tripped)
        nodes = part.nodes(trips.reshape(-1)[tripped], np.array(closed)[tripped])
        for row, index in enumerate(np.nonzero(tripped)[0]):
            if part.failed[row]:
                continue
            number, name = keys[index]
            found[number][name].nodes["fall" if index % 3 == 0 else "rise"] = {
                key: float(value[row]) for key, value in nodes.items()}

    # quiescent current, plain and restored, and the hold at a low supply, solved together
    keys, rows = [], []
    for number, sizing in enumerate(sizings):
        for corner in chosen:
            for restored in (False, True):
                keys.append((number, corner.name))
                rows.append(Row(sizing, corner, restored))
    resting = len(rows)
    if hold:
        for number, sizing in enumerate(sizings):
            for name in HOLD_CORNERS:
                if name in names:
                    keys.append((number, name))
                    rows.append(Row(sizing, engine.corners[name]))
    solved = Rows(engine, rows)
    low = np.arange(solved.count) >= resting
    parts, nodes = solved.rest(np.where(low, HOLD_SUPPLY, QUIESCENT_SUPPLY), ~low)
    note(solved, keys, "hold and quiescent")
    totals = sum(value[:resting] for value in parts.values()).reshape(-1, 2)
    for row, ((number, name), (plain, restored)) in enumerate(zip(keys[:resting:2], totals)):
        figures = found[number][name]
        figures.idd_ua, figures.idd_restored_ua = 1e6 * float(plain), 1e6 * float(restored)
        figures.parts_ua = {key: 1e6 * float(value[2 * row]) for key, value in parts.items()}
        figures.parts_restored_ua = {key: 1e6 * float(value[2 * row + 1]) for key, value in parts.items()}
    if hold and resting < solved.count:
        threshold = solved.threshold("mo2n")
        holding = held(nodes, threshold)
        for row in range(resting, solved.count):
            number, name = keys[row]
            found[number][name].hold = {key: float(value[row]) for key, value in holding.items()}

    if sigma:
        trip_sigmas(engine, sizings, found, solved_trips, keys_trips)
    if timing:
        timing_figures(engine, sizings, chosen, found, note)
    return found
