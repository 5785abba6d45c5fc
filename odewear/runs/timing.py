import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from ..kit import Kit, KitError, read_corners
from ..model.equations import HOLD_CORNERS, HOLD_SUPPLY, block_at
from ..model.fast.checks import predict
from ..model.ladder import EquationError
from ..model.timing import (DETECT_TOLERANCE, GLITCH_CORNER, NETLIST, TOLERANCE, Blocks, check_sizing, greatest,
                            hold_peak, least, oxide, ramp_hold, read_stimuli, report, slow_after_dip, slow_fall,
                            switching_point, unit_gates, verdicts)
from ..sizing import SizingError, read_sizing
from ..spice.deck import compose
from ..spice.log import SpiceError, figures, values
from ..spice.runner import batch
from ..tables import TableError, Tables

TIMEOUT = 900


def run(deck, folder):
    """Runs a deck in ngspice batch mode and returns its log; a failed run is an error, never a figure."""
    return batch(deck, folder, TIMEOUT)


# bench points on the committed block

def block_netlist(path=NETLIST):
    path = Path(path)
    if not path.is_file():
        raise EquationError(f"no netlist {path}")
    text = path.read_text()
    if not re.search(r"(?im)^\.subckt\s+por\s", text):
        raise EquationError(f"{path} defines no subcircuit por")
    return text


RELEASED = ".nodeset v(xq.cmp)={vdd:g} v(xq.gain)=0 v(xq.slow)={vdd:g} v(xq.hold)=0 v(rst)={vdd:g}"


def dip_deck(header, netlist, stimuli, switching, begin=1e-6):
    """A brown-out whose low supply lasts as long as the detection limit, from the released state; the slow node's
    delay from the gain node's rise through vdd / 2 to its own fall through `switching`, and from the gain node's
    rise through 0.9 vdd, where it has nearly switched."""
    # The gain node is read as a share of vdd, since its difference from vdd / 2 starts 1.65 V below vss, which the
    # runner's rail check takes for a node outside the rails.
    low_at, end = begin + stimuli.brownout_edge, begin + stimuli.brownout_edge + stimuli.detect
    return "\n".join([
        "* slow node delay on a brown-out", header.rstrip(), netlist.rstrip(),
        f"vsup vdd 0 pwl(0 {stimuli.supply:g} {begin:g} {stimuli.supply:g} {low_at:g} {stimuli.dip_supply:g} "
        f"{end:g} {stimuli.dip_supply:g})",
        "xq vdd 0 rst por", f"cl rst 0 {stimuli.load:g}", RELEASED.format(vdd=stimuli.supply),
        "bgain gain_ratio 0 v=v(xq.gain)/v(vdd)",
        f".tran 10n {end:g} 0 10n", ".control", "run",
        f"meas tran switched when v(gain_ratio)=0.5 rise=1 from={low_at:g}",
        f"meas tran settled when v(gain_ratio)=0.9 rise=1 from={low_at:g}",
        f"meas tran crossed when v(xq.slow)={switching:.6f} fall=1 from={low_at:g}",
        "meas tran highest max v(xq.slow) from=switched to=crossed",
        "let delay_ns = 1e9 * (crossed - switched)", "let from_gain_high_ns = 1e9 * (crossed - settled)",
        "let slow_top_v = highest",
        "print delay_ns from_gain_high_ns slow_top_v", ".endc", ".end"]) + "\n"


def glitch_deck(header, netlist, stimuli, begin=0.2e-6):
    """The glitch from the released state, with the load to vdd; the slow node when vdd starts back and the hold
    gate's highest voltage in the three edges' time that follows."""
    back = begin + stimuli.edge + stimuli.dip
    end = back + 3 * stimuli.edge
    return "\n".join([
        "* hold gate on the glitch's return edge", header.rstrip(), netlist.rstrip(),
        f"vsup vdd 0 pwl(0 {stimuli.supply:g} {begin:g} {stimuli.supply:g} {begin + stimuli.edge:g} {stimuli.dip_supply:g} "
        f"{back:g} {stimuli.dip_supply:g} {back + stimuli.edge:g} {stimuli.supply:g})",
        "xq vdd 0 rst por", f"ch rst vdd {stimuli.load:g}", RELEASED.format(vdd=stimuli.supply),
        f".tran {stimuli.edge / 40:g} {end:g} 0 {stimuli.edge / 40:g}", ".control", "run",
        f"meas tran slow_v find v(xq.slow) at={back:g}",
        f"meas tran peak_v max v(xq.hold) from={back:g} to={end:g}",
        "print slow_v peak_v", ".endc", ".end"]) + "\n"


def ramp_deck(header, netlist, stimuli, end=HOLD_SUPPLY):
    """The 10 us ramp with the load to vdd, up to a little past `end`; rst_n and the hold gate at vdd = end."""
    stop = 1.1 * end / stimuli.ramp_supply * stimuli.rise
    return "\n".join([
        "* hold device on the 10 us ramp", header.rstrip(), netlist.rstrip(),
        f"vsup vdd 0 pwl(0 0 {stimuli.rise:g} {stimuli.ramp_supply:g})",
        "xq vdd 0 rst por", f"ch rst vdd {stimuli.load:g}",
        f".tran 2n {stop:g} 0 2n", ".control", "run",
        f"meas tran rst_v find v(rst) when v(vdd)={end:g} rise=1",
        f"meas tran gate_v find v(xq.hold) when v(vdd)={end:g} rise=1",
        "print rst_v gate_v", ".endc", ".end"]) + "\n"


@dataclass
class Point:
    name: str
    corner: str
    equation: float
    bench: float
    unit: str
    tolerance: float = TOLERANCE

    @property
    def ratio(self):
        return self.equation / self.bench if self.bench else math.nan

    @property
    def agrees(self):
        return bool(1 / self.tolerance <= self.ratio <= self.tolerance)


def single(sizing, tables, corner, kit):
    return (Blocks([block_at(sizing, tables, corner, kit)]),
            {kind: np.array([oxide(kit, corner, sizing[kind]["model"])]) for kind in ("nfet", "pfet")},
            unit_gates(tables, kit, [(corner, sizing)]))


def slow_point(sizing, tables, corner, kit, stimuli, netlist, folder):
    devices, oxides, gates = single(sizing, tables, corner, kit)
    threshold = np.array([devices.blocks[0].threshold("msp")])
    switching = switching_point(devices, stimuli.dip_supply + 0 * threshold)
    equation = slow_fall(devices, sizing, oxides, stimuli.dip_supply, switching, threshold, gates=gates)
    found = values(run(dip_deck(kit.header(corner), netlist, stimuli, float(switching[0])), folder),
                   ("delay_ns", "from_gain_high_ns", "slow_top_v"))
    return Point("slow node delay", corner.name, 1e9 * float(equation[0]), found["delay_ns"], "ns"), found


def glitch_point(sizing, tables, corner, kit, stimuli, netlist, folder):
    devices, oxides, _ = single(sizing, tables, corner, kit)
    found = values(run(glitch_deck(kit.header(corner), netlist, stimuli), folder), ("slow_v", "peak_v"))
    slow = slow_after_dip(devices, sizing, oxides, stimuli.dip_supply, stimuli.supply, stimuli.dip)
    equation = hold_peak(devices, sizing, oxides, stimuli.dip_supply, stimuli.supply, stimuli.edge, slow)
    found["equation_slow_v"] = float(slow[0])
    return Point("hold gate peak", corner.name, float(equation[0]), found["peak_v"], "V"), found


def ramp_point(sizing, tables, corner, kit, stimuli, netlist, folder):
    devices, oxides, gates = single(sizing, tables, corner, kit)
    gate, rst = ramp_hold(devices, sizing, oxides, stimuli.ramp_supply, stimuli.rise, stimuli.load, gates=gates)
    found = values(run(ramp_deck(kit.header(corner), netlist, stimuli), folder), ("rst_v", "gate_v"))
    found["equation_gate_v"] = float(gate[0])
    found["equation_charge_pc"] = 1e12 * stimuli.load * (HOLD_SUPPLY - float(rst[0]))
    found["bench_charge_pc"] = 1e12 * stimuli.load * (HOLD_SUPPLY - found["rst_v"])
    return Point("rst_n at vdd = 1.0 V on the ramp", corner.name, float(rst[0]), found["rst_v"], "V"), found


def brownout_detection(header, netlist, folder, benches="benches"):
    """The brownout bench's detection, in seconds, for a corner's header and a netlist of the block."""
    try:
        log = batch(compose(header, netlist, (Path(benches) / "brownout.sp").read_text()), folder)
        return 1e-6 * figures(log, ("detect_us",))["detect_us"]
    except SpiceError as error:
        raise EquationError(f"the brownout bench: {error}") from None


def detection_point(sizing, tables, corner, kit, stimuli, netlist, folder, equation, benches="benches"):
    """The brownout bench against the fast equations' detection, which the caller gives, as the search reads it."""
    bench = brownout_detection(kit.header(corner), netlist, folder, benches)
    return Point("detection on the brownout", corner.name, 1e6 * equation, 1e6 * bench, "us", DETECT_TOLERANCE), {}


def compare(sizing_path, found, tables="build/lut", limits="signoff/por.limits.toml", benches="benches",
            netlist=NETLIST, folder="build/timing", workers=2):
    """The bench points on the committed block, two ngspice runs at a time: the slow node at the fastest corner of
    the predicted figures `found`, the hold gate at the glitch corner, the ramp at each hold corner, and the
    detection at the slowest corner."""
    sizing = read_sizing(sizing_path)
    check_sizing(sizing)
    stimuli = read_stimuli(benches, limits)
    text = block_netlist(netlist)
    kit, tables = Kit(), Tables(tables)
    corners = {corner.name: corner for corner in read_corners(limits)}
    fastest, slowest = found["corner"][least(found["fall"])], greatest(found["detect"])
    for name in (fastest, GLITCH_CORNER, *HOLD_CORNERS):
        if name not in corners:
            raise EquationError(f"no corner {name} in {limits}")
    folder = Path(folder)
    detection = partial(detection_point, equation=float(found["detect"][slowest]), benches=benches)
    jobs = [(detection, found["corner"][slowest], "brownout"), (slow_point, fastest, "slow"),
            (glitch_point, GLITCH_CORNER, "glitch")]
    jobs += [(ramp_point, name, "ramp") for name in HOLD_CORNERS]

    def work(job):
        point, name, kind = job
        return point(sizing, tables, corners[name], kit, stimuli, text, folder / f"{kind}_{name}")

    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(work, jobs))


def comparison_report(points):
    lines = [f"{'point':34s} {'corner':8s} {'equation':>9s} {'bench':>9s} {'ratio':>6s}"]
    for point, found in points:
        scale = 1000 if point.unit == "V" else 1
        unit = "mV" if point.unit == "V" else point.unit
        lines.append(f"{point.name:34s} {point.corner:8s} {point.equation * scale:9.1f} {point.bench * scale:9.1f} "
                     f"{point.ratio:6.2f} {unit}"
                     f"{'' if point.agrees else '  outside a factor of ' + str(point.tolerance)}")
        extra = ", ".join(f"{key} {value:.4g}" for key, value in found.items()
                          if key not in ("delay_ns", "peak_v", "rst_v"))
        if extra:
            lines.append(f"{'':34s} {extra}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="odewear timing",
                                     description="timing and charge figures of the slow node and the output stage")
    parser.add_argument("sizing")
    parser.add_argument("--tables", default="build/lut")
    parser.add_argument("--limits", default="signoff/por.limits.toml")
    parser.add_argument("--benches", default="benches")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--compare", action="store_true",
                        help="also run the bench points on the committed netlist and print both")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--folder", default="build/timing")
    arguments = parser.parse_args(argv)
    try:
        started = time.perf_counter()
        found = predict(arguments.sizing, arguments.tables, arguments.limits, arguments.benches, arguments.corner)
        rows = verdicts(found, read_stimuli(arguments.benches, arguments.limits))
        print(report(found, rows))
        print(f"equations: {time.perf_counter() - started:.1f} s for {len(found['corner'])} corners")
        failed = not all(row[-1] for row in rows)
        if arguments.compare:
            started = time.perf_counter()
            points = compare(arguments.sizing, found, arguments.tables, arguments.limits, arguments.benches,
                             arguments.netlist, arguments.folder, arguments.workers)
            print(comparison_report(points))
            print(f"benches: {time.perf_counter() - started:.1f} s")
            failed = failed or not all(point.agrees for point, _ in points)
    except (EquationError, SizingError, SpiceError, TableError, KitError, OSError) as error:
        print(f"odewear timing: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0
