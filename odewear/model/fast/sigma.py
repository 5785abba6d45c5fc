import math

import numpy as np

from ..equations import VDD_STEP
from .devices import Row
from .rows import Rows

# the mismatch sources that move the ladder's taps
LADDER_SOURCES = {"rl", "ro", "rg", "rt", "mh"}


def trip_sigmas(engine, sizings, found, tripped, keys):
    """The falling trip's sigma at every corner of found, as equations.trip_sigma: the change of the current into
    cmp for each source at plus and minus half its sigma, over the current's slope with vdd, all rows of every
    sizing and corner solved together.

    The cells start from their states at the solved trips of `tripped`, whose rows `keys` names, the falling trip
    first of each sizing and corner.
    """
    falling = {}
    for index, key in enumerate(keys):
        falling.setdefault(key, index)
    rows, trips, layout, origins = [], [], [], []
    for number, sizing in enumerate(sizings):
        for name, figures in found[number].items():
            if not math.isfinite(figures.fall_v):
                continue
            corner = engine.corners[name]
            sources = engine.sources(sizing, corner)
            start = len(rows)
            origins += [falling[number, name]] * (2 + 2 * len(sources))
            rows += [Row(sizing, corner), Row(sizing, corner)]
            trips += [figures.fall_v + VDD_STEP, figures.fall_v - VDD_STEP]
            for source, value in sources.items():
                rows += [Row(sizing, corner, shifts={source: value / 2}), Row(sizing, corner, shifts={source: -value / 2})]
                trips += [figures.fall_v, figures.fall_v]
            layout.append((figures, start, list(sources)))
    if not rows:
        return

    solved = Rows(engine, rows)
    solved.last = {side: tripped.last[side][origins] for side in "np" if side in tripped.last}
    vdd = np.array(trips)

    # The current into cmp as Rows.summed gives it, but the taps took most of the batch's time there, so only the
    # rows whose taps move solve them, from the unshifted taps at the trip, and the rest take those.
    sizes = [2 + 2 * len(names) for _, _, names in layout]
    centre = Rows(engine, [rows[start] for _, start, _ in layout])
    unshifted = centre.taps(np.array([figures.fall_v for figures, _, _ in layout]), True)
    solved.fail(np.repeat(centre.failed, sizes), "the ladder's taps did not converge")
    solved.outside |= np.repeat(centre.outside, sizes)
    moving = np.array([not row.shifts or bool(set(row.shifts) & LADDER_SOURCES) for row in rows])
    part = solved.subset(moving)
    moved = part.taps(vdd[moving], True, np.repeat(unshifted.point, sizes, axis=0)[moving])
    part.merge()
    tap_n, tap_p = np.repeat(unshifted.tap_n, sizes), np.repeat(unshifted.tap_p, sizes)
    tap_n[moving], tap_p[moving] = moved.tap_n, moved.tap_p

    cmp = solved.gain_threshold(vdd)
    current = solved.cell("n", tap_n, vdd, cmp).output + solved.cell("p", vdd - tap_p, vdd, cmp).output
    for figures, start, names in layout:
        span = slice(start, start + 2 + 2 * len(names))
        if np.any(solved.failed[span]) or np.any(solved.outside[span]):
            figures.failures.append("sigma: " + (next((text for text in solved.reasons[span] if text), "")
                                                 or "a device left its table"))
            continue
        slope = (current[start] - current[start + 1]) / (2 * VDD_STEP)
        if not slope > 0:
            figures.failures.append("sigma: the current into cmp does not rise with vdd at the trip")
            continue
        parts = {name: -(current[start + 2 + 2 * place] - current[start + 3 + 2 * place]) / slope
                 for place, name in enumerate(names)}
        figures.sigma_mv = 1000 * math.sqrt(sum(value ** 2 for value in parts.values()))
        figures.sigma_parts_mv = {name: 1000 * float(value) for name, value in parts.items()}
