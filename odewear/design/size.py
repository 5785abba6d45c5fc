import math
import multiprocessing
import re
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from ..tables import TableError
from .equations import block_at, read_sizing, setting
from .ladder import EquationError

TARGET = 2.70
SIZING_CORNER = "tt_27"
LADDER_BUDGET = 1.0e-6
LADDER_RESTORED_BUDGET = 1.3e-6
IQ_MARGIN_UA = 0.5
RATIO_SIGMA = 3e-3
MOST_UNITS = 100
GROUPS = range(1, 9)
KEPT = 6


@dataclass
class Candidate:
    bottom: int
    offset: int
    group: int
    top: int
    fall_v: float = math.nan
    hyst_mv: float = math.nan
    ratio_sigma: float = math.nan
    corners: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)

    @property
    def counts(self):
        return {"bottom": self.bottom, "offset": self.offset, "group": self.group, "top": self.top}

    @property
    def units(self):
        return self.bottom + self.offset + self.group + self.top


def windows(limits):
    """The falling trip and hysteresis windows and the quiescent limit, from the binding rows of the specification."""
    try:
        with Path(limits).open("rb") as file:
            rows = tomllib.load(file).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise EquationError(f"{limits} cannot be read: {error}") from None
    found = {}
    for row in rows:
        if row.get("stretch") or "samples" in row or row.get("figure") not in ("trip.fall_v", "trip.hyst_mv", "iq.idd_ua"):
            continue
        found[row["figure"]] = (row.get("min", -math.inf), row.get("max", math.inf))
    missing = {"trip.fall_v", "trip.hyst_mv", "iq.idd_ua"} - set(found)
    if missing:
        raise EquationError(f"{limits} has no binding row of {', '.join(sorted(missing))}")
    return found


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


def check(figures, bounds):
    """The rows a candidate misses at one corner, as text; every row that is reached is checked."""
    misses = []
    for name, value, (low, high) in (("fall_v", figures["fall_v"], bounds["trip.fall_v"]),
                                     ("hyst_mv", figures["hyst_mv"], bounds["trip.hyst_mv"])):
        if not low <= value <= high:
            misses.append(f"{name} {value:.4g} outside {low:g} to {high:g}")
    limit = bounds["iq.idd_ua"][1] - IQ_MARGIN_UA
    if figures["idd_restored_ua"] > limit:
        misses.append(f"idd {figures['idd_restored_ua']:.3f} uA with the coefficient restored, above {limit:g} uA")
    if figures["ladder_restored_ua"] > 1e6 * LADDER_RESTORED_BUDGET:
        misses.append(f"ladder {figures['ladder_restored_ua']:.3f} uA restored, above {1e6 * LADDER_RESTORED_BUDGET:g} uA")
    return misses


def corner_figures(job):
    """Falling and rising trip, quiescent current and ladder current of one candidate at one corner."""
    sizing_path, tables, limits, name, counts = job
    sizing = read_sizing(sizing_path)
    sizing["ladder"] = dict(sizing["ladder"], **counts)
    kit, tables, known = setting(None, tables, limits)
    try:
        block = block_at(sizing, tables, known[name], kit)
        restored = block_at(sizing, tables, known[name], kit, restored=True)
        fall = block.trip(True)
        rise = block.trip(False, guess=fall + 0.1)
        parts = block.quiescent()[0]
        restored_parts = restored.quiescent()[0]
    except (EquationError, TableError, ValueError) as error:
        raise EquationError(f"at {name} with ladder {counts}: {error}") from None
    return name, {"fall_v": fall, "rise_v": rise, "hyst_mv": 1000 * (rise - fall), "idd_ua": 1e6 * sum(parts.values()),
                  "idd_restored_ua": 1e6 * sum(restored_parts.values()), "ladder_ua": 1e6 * parts["ladder"],
                  "ladder_restored_ua": 1e6 * restored_parts["ladder"]}


def size(sizing_path, tables="build/lut", limits="signoff/por.limits.toml", target=TARGET, most=MOST_UNITS, workers=2,
         progress=None):
    """Whole unit counts of the ladder (bottom, group, top; the offset kept) for the falling trip nearest the target
    at the sizing corner, with every corner inside the trip and hysteresis windows and the quiescent budget.

    The falling trip at the sizing corner is solved for every closed length and the three bottoms nearest the
    first-order ratio, the best few are given each group and the two groups nearest the middle of the hysteresis
    window, and those are checked at every corner in order of preference until one passes.
    """
    say = progress or (lambda text: None)
    sizing = read_sizing(sizing_path)
    bounds = windows(limits)
    kit, found, known = setting(None, tables, limits)
    if SIZING_CORNER not in known or SIZING_CORNER not in found.corners:
        raise EquationError(f"the sizing corner {SIZING_CORNER} has no table in {found.folder} or no row in {limits}")
    typical = known[SIZING_CORNER]
    offset, group = sizing["ladder"]["offset"], sizing["ladder"]["group"]

    start = block_at(sizing, found, typical, kit)
    unit = start.unit

    # Each candidate's cells start from the first sizing's solutions near its falling trip. A cell solved from nothing
    # is bracketed step by step, which took over half the time of the first two stages.
    def block(counts):
        return start.laddered(counts)

    # the first-order ratio, since the trip falls as the tap ratio rises
    fall = start.trip(True)
    wanted = start.taps(fall, True).ratio_n * fall / target
    least = math.ceil(3.3 / (LADDER_BUDGET * float(unit.resistance(0.0, 0.0))))

    # stage one: the falling trip at the sizing corner
    tried = []
    for total in range(max(least, offset + 2), most - group + 1):
        middle = round(wanted * total)
        for bottom in (middle - 1, middle, middle + 1):
            top = total - bottom - offset
            if bottom < 1 or top < 1:
                continue
            candidate = Candidate(bottom, offset, group, top)
            candidate.ratio_sigma = ratio_sigma(unit.sigma(), candidate.counts)
            if candidate.ratio_sigma > RATIO_SIGMA:
                continue
            candidate.fall_v = block(candidate.counts).trip(True, guess=fall)
            tried.append(candidate)
    if not tried:
        raise EquationError(f"no ladder of {least} to {most} units keeps the tap ratio's sigma within {RATIO_SIGMA:.1%}")
    tried.sort(key=lambda candidate: (round(abs(candidate.fall_v - target), 4), candidate.units))
    say(f"{len(tried)} ladders tried at {SIZING_CORNER}; nearest falling trip {tried[0].fall_v:.4f} V")

    # stage two: the group, for hysteresis near the middle of its window at the sizing corner
    low, high = bounds["trip.hyst_mv"]
    middle = (low + high) / 2
    choices = []
    for best in tried[:KEPT]:
        grouped = []
        for size_of_group in GROUPS:
            candidate = Candidate(best.bottom, offset, size_of_group, best.top, ratio_sigma=best.ratio_sigma)
            trial = block(candidate.counts)
            candidate.fall_v = trial.trip(True, guess=best.fall_v)
            candidate.hyst_mv = 1000 * (trial.trip(False, guess=candidate.fall_v + 0.1) - candidate.fall_v)
            grouped.append(candidate)
        grouped.sort(key=lambda candidate: abs(candidate.hyst_mv - middle))
        choices += grouped[:2]
    choices.sort(key=lambda candidate: (round(abs(candidate.fall_v - target), 4), abs(candidate.hyst_mv - middle),
                                        candidate.units))

    # stage three: every corner, in order of preference
    names = list(known)
    missing = [name for name in names if name not in found.corners]
    if missing:
        raise EquationError(f"no device table for corner {', '.join(missing)} in {found.folder}: run make tables")
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max(1, workers), mp_context=context) as pool:
        for candidate in choices:
            jobs = [(str(sizing_path), str(found.folder), str(limits), name, candidate.counts) for name in names]
            candidate.corners = dict(pool.map(corner_figures, jobs))
            candidate.misses = [f"{name}: {miss}" for name in names for miss in check(candidate.corners[name], bounds)]
            say(f"ladder {candidate.counts}: falling trip {candidate.fall_v:.4f} V, hysteresis {candidate.hyst_mv:.1f} mV "
                f"at {SIZING_CORNER}; " + (f"{len(candidate.misses)} misses, first {candidate.misses[0]}"
                                           if candidate.misses else "every corner passes"))
            if not candidate.misses:
                return candidate, choices
    return None, choices


def written(sizing_path, counts, generator="odewear size"):
    """The sizing file's text with the ladder's counts replaced, first line naming the generator."""
    text = Path(sizing_path).read_text()
    section = re.search(r"(?ms)^\[ladder\]\s*$(.*?)(?=^\[|\Z)", text)
    if not section:
        raise EquationError(f"{sizing_path} has no [ladder] section to write")
    body = section[1]
    for key, value in counts.items():
        body, count = re.subn(rf"(?m)^({key}\s*=\s*)\d+", rf"\g<1>{value}", body)
        if count != 1:
            raise EquationError(f"[ladder] of {sizing_path} has {count} lines of {key}, not one")
    lines = (text[:section.start(1)] + body + text[section.end(1):]).splitlines()
    if lines and lines[0].startswith("# generated by"):
        lines = lines[1:]
    return "\n".join([f"# generated by {generator} from {Path(sizing_path).as_posix()}", *lines]) + "\n"


def summary(candidate):
    lines = [f"{'corner':8s} {'fall_v':>7s} {'rise_v':>7s} {'hyst_mv':>7s} {'idd_ua':>7s} {'restored':>8s} {'ladder':>7s}"]
    for name, figures in candidate.corners.items():
        lines.append(f"{name:8s} {figures['fall_v']:7.4f} {figures['rise_v']:7.4f} {figures['hyst_mv']:7.1f} "
                     f"{figures['idd_ua']:7.3f} {figures['idd_restored_ua']:8.3f} {figures['ladder_ua']:7.3f}")
    lines.append(f"tap ratio sigma {100 * candidate.ratio_sigma:.2f} %, {candidate.units} ladder units")
    return "\n".join(lines)
