import argparse
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..kit import Kit, KitError, read_corners
from ..model.ladder import EquationError
from ..model.timing import deck_parameters
from ..layout.parts import compose
from ..sizing import SizingError, read_sizing
from ..spice.bench import run
from ..spice.log import SpiceError, figures

CORNERS = ("tt_27", "ss_m40", "fs_m40", "ff_125")
RELEASED = 0.9
COPIES = ("free", "low", "high")
FIGURES = ("up_ratio", *(f"{figure}_{copy}" for figure in ("glitch_v", "release_v") for copy in COPIES),
           "glitch_v", "release_v")
# the specification's rows of each return ramp, the glitch row first
ROWS = {"10u": ("ramp_10us_low", "ramp_10us_hold"), "10m": ("ramp_10ms_low", "ramp_10ms_hold")}


class DipsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    low: str
    dwell: str
    ramp: str

    def name(self):
        return f"{self.low}v-{self.dwell}-{self.ramp}"

    def parameters(self):
        return {"low": self.low, "dwell": self.dwell, "ramp": self.ramp}


CASES = (*(Case(low, dwell, "10u") for low in ("0.8", "0") for dwell in ("2u", "200u", "1m")),
         Case("0.8", "200u", "10m"))

# on the extracted parts: the short losses at every corner, and the long ones at fs_m40 too
EXTRACTED_CORNERS = ("fs_m40", "ss_m40", "sf_m40", "tt_m40")
SHORT_CASES = (Case("0", "2u", "10u"), Case("0.8", "2u", "10u"))
LONG_CASES = {"fs_m40": (Case("0", "200u", "10u"), Case("0", "1m", "10u"))}


@dataclass(frozen=True)
class Result:
    corner: str
    case: Case
    found: dict | None
    reason: str | None


def limits(path):
    """(highest glitch_v, lowest release_v) of each return ramp, from the specification's rows."""
    with Path(path).open("rb") as file:
        rows = {row.get("name"): row for row in tomllib.load(file).get("spec", [])}
    bounds = {}
    for ramp, (glitch, hold) in ROWS.items():
        for name, figure, key in ((glitch, "glitch_v", "max"), (hold, "release_v", "min")):
            row = rows.get(name, {})
            if key not in row or not row.get("figure", "").endswith(f".{figure}"):
                raise DipsError(f"{path} has no row {name} with a {key} of {figure}")
        bounds[ramp] = (rows[glitch]["max"], rows[hold]["min"])
    return bounds


def read(log, names=FIGURES):
    """The figures of one run's log, each printed as a finite number."""
    log = Path(log)
    if not log.is_file():
        raise SpiceError(f"no log {log}")
    return figures(log.read_text(), names)


def known_corners(names, limits_path):
    """The corners of the limits file by these names, in their order; an unknown name fails."""
    known = {corner.name: corner for corner in read_corners(limits_path)}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise DipsError(f"{limits_path} has no corner {', '.join(unknown)}")
    return [known[name] for name in names]


def judge(found, bounds):
    """Why the figures of one case miss, or None where they meet the limits."""
    highest, lowest = bounds
    if found["up_ratio"] < RELEASED:
        return f"up_ratio {found['up_ratio']:.3f} below {RELEASED:g}, not released before the dip"
    reasons = []
    if found["glitch_v"] > highest:
        reasons.append(f"glitch_v {found['glitch_v']:.4f} V above {highest:g} V")
    if found["release_v"] < lowest:
        reasons.append(f"release_v {found['release_v']:.4f} V below {lowest:g} V")
    return " and ".join(reasons) or None


def margin(result, bounds):
    """Distance to the nearer limit in volts, negative on a miss. A case that gave no figures to judge comes
    before every other."""
    if result.found is None or result.found["up_ratio"] < RELEASED:
        return -math.inf
    highest, lowest = bounds[result.case.ramp]
    return min(highest - result.found["glitch_v"], result.found["release_v"] - lowest)


def worst_first(results, bounds):
    return sorted(results, key=lambda result: margin(result, bounds))


def simulate(kit, corner, cells, bench, folder, case, bounds):
    """One case at one corner by an ngspice of its own in its folder."""
    try:
        run(kit, corner, cells, bench, folder, case.parameters())
        found = read(Path(folder) / "run.log")
    except (SpiceError, KitError) as error:
        return Result(corner.name, case, None, str(error))
    return Result(corner.name, case, found, judge(found, bounds[case.ramp]))


def extracted_cases(name):
    return (*SHORT_CASES, *LONG_CASES.get(name, ()))


def composed(netlist, sizing, extracted, folder):
    """The block wired from the parts' netlists in the folder extracted, written to folder as por_extracted.spice."""
    try:
        text = compose(Path(netlist).read_text(), read_sizing(sizing), extracted)
    except (ValueError, SizingError) as error:
        raise DipsError(str(error)) from None
    path = Path(folder) / "por_extracted.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* generated by odewear dips from {Path(netlist).as_posix()} and the parts in "
                    f"{Path(extracted).as_posix()}\n" + text)
    return path


def dips(netlist, names, folder, workers, limits_path="signoff/por.limits.toml", bench="benches/dips.sp",
         cases=lambda name: CASES):
    bounds = limits(limits_path)
    corners = known_corners(names, limits_path)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DipsError(f"no netlist {netlist}")
    cells, text, kit = netlist.read_text(), Path(bench).read_text(), Kit()

    def work(job):
        corner, case = job
        return simulate(kit, corner, cells, text, Path(folder) / f"{corner.name}-{case.name()}", case, bounds)

    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(work, [(corner, case) for corner in corners for case in cases(corner.name)]))
    return worst_first(results, bounds)


def flag_bounds(glitch="benches/glitch.sp"):
    """The flag must rise below the glitch's low supply, where the brown-out path alone may act, and above the
    highest low level of the dips, which it must catch."""
    return max(float(case.low) for case in CASES), deck_parameters(glitch)["low"]


def judge_flag(found, bounds):
    lowest, highest = bounds
    if not lowest < found["flag_v"] < highest:
        return f"flag_v {found['flag_v']:.3f} V outside {lowest:g} V to {highest:g} V"
    return None


def flag_margin(found, bounds):
    """Distance of flag_v to the nearer bound in volts, negative outside; a corner with no figures comes first."""
    if found is None:
        return -math.inf
    return min(found["flag_v"] - bounds[0], bounds[1] - found["flag_v"])


def flags(netlist, names, folder, workers, limits_path="signoff/por.limits.toml", bench="benches/flag.sp",
          glitch="benches/glitch.sp"):
    """(corner, figures, reason) of the flag bench at each corner, the nearest to a bound first."""
    bounds = flag_bounds(glitch)
    corners = known_corners(names, limits_path)
    cells, text, kit = Path(netlist).read_text(), Path(bench).read_text(), Kit()

    def work(corner):
        place = Path(folder) / f"{corner.name}-flag"
        try:
            run(kit, corner, cells, text, place, {"glitch": bounds[1]})
            found = read(place / "run.log", ("flag_v", "flag_ratio"))
        except (SpiceError, KitError, OSError) as error:
            return corner.name, None, str(error)
        return corner.name, found, judge_flag(found, bounds)

    with ThreadPoolExecutor(workers) as pool:
        rows = list(pool.map(work, corners))
    return sorted(rows, key=lambda row: flag_margin(row[1], bounds))


def flag_table(rows):
    lines = [f"{'corner':8s} {'flag_v':>7s} {'flag_ratio':>10s}  result"]
    for name, found, reason in rows:
        shown = f"{found['flag_v']:7.3f} {found['flag_ratio']:10.3f}" if found else f"{'-':>7s} {'-':>10s}"
        lines.append(f"{name:8s} {shown}  {reason or 'met'}")
    lines.append(f"{sum(reason is None for _, _, reason in rows)} of {len(rows)} corners met")
    return "\n".join(lines)


def table(results):
    lines = [f"{'corner':8s} {'low':>5s} {'dwell':>6s} {'ramp':>5s} {'glitch_v':>9s} {'release_v':>9s}  result"]
    for result in results:
        shown = [f"{result.found[name]:9.4f}" if result.found else f"{'-':>9s}" for name in ("glitch_v", "release_v")]
        case = result.case
        lines.append(f"{result.corner:8s} {case.low:>5s} {case.dwell:>6s} {case.ramp:>5s} {shown[0]} {shown[1]}  "
                     f"{result.reason or 'met'}")
    met = sum(result.reason is None for result in results)
    lines.append(f"{met} of {len(results)} cases met")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="odewear dips",
                                     description="the dip bench's cases, each held to the ramp rows of its return")
    parser.add_argument("--netlist", default="cells/por.spice")
    parser.add_argument("--corners", help="a comma list of corners, by default tt_27, ss_m40, fs_m40 and ff_125 for "
                        "the dips, fs_m40, ss_m40, sf_m40 and tt_m40 with --extracted, and every corner of the limits "
                        "for the flag")
    parser.add_argument("--limits", default="signoff/por.limits.toml")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--folder", help="each run in a folder CORNER-CASE under it, by default build/dips, or "
                        "build/dips-extracted with --extracted")
    parser.add_argument("--flag", action="store_true", help="run the flag bench instead of the dips")
    parser.add_argument("--extracted", help="a folder of the parts' netlists, wired as the netlist wires their devices, "
                        "with the short dips at fs_m40, ss_m40, sf_m40 and tt_m40 and the long ones at fs_m40")
    parser.add_argument("--sizing", default="sizing/por.toml", help="the sizing of the parts, with --extracted")
    arguments = parser.parse_args(argv)
    names = [name.strip() for name in (arguments.corners or "").split(",") if name.strip()]
    if arguments.workers < 1 or (arguments.corners is not None and not names):
        parser.error("--workers takes 1 or more, --corners one corner or more")
    if arguments.flag and arguments.extracted:
        parser.error("--flag runs on the netlist alone, not with --extracted")
    folder = arguments.folder or ("build/dips-extracted" if arguments.extracted else "build/dips")
    try:
        if not names:
            names = ([corner.name for corner in read_corners(arguments.limits)] if arguments.flag
                     else list(EXTRACTED_CORNERS if arguments.extracted else CORNERS))
        if arguments.flag:
            rows = flags(arguments.netlist, names, folder, arguments.workers, arguments.limits)
            print(flag_table(rows))
            return 0 if all(reason is None for _, _, reason in rows) else 1
        if arguments.extracted:
            netlist = composed(arguments.netlist, arguments.sizing, arguments.extracted, folder)
            results = dips(netlist, names, folder, arguments.workers, arguments.limits,
                           cases=extracted_cases)
        else:
            results = dips(arguments.netlist, names, folder, arguments.workers, arguments.limits)
    except (DipsError, KitError, SpiceError, EquationError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"odewear dips: {error}", file=sys.stderr)
        return 1
    print(table(results))
    return 0 if all(result.reason is None for result in results) else 1
