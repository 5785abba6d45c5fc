import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from .kit import Kit, read_corners, spiceinit
from .spice import Request, Session
from .tables import LENGTHS, read_units

BODY = """
.param nlength=10 plength=10
vdd vdd 0 {{vdd}}
xr vdd a 0 {resistor} w={resistor_width:g} l={resistor_length:g}
xn1 a a 0 0 {nfet} w={nfet_width:g} l={{nlength}}
xn2 b a 0 0 {nfet} w={nfet_width:g} l={{nlength}}
xp1 b b vdd vdd {pfet} w={pfet_width:g} l={{plength}}
xp2 c b vdd vdd {pfet} w={pfet_width:g} l={{plength}}
xn3 c c 0 0 {nfet} w={nfet_width:g} l={{nlength}}
"""
VECTORS = ("v(a)", "v(b)", "v(c)", "i(vdd)")
PRINTED = re.compile(r"^(v\(\w+\)|i\(\w+\)) = (\S+)$", re.M)


def circuit(units):
    return BODY.format(resistor=units.resistor, resistor_width=units.resistor_width, resistor_length=units.resistor_length,
                       nfet=units.models["nfet"], nfet_width=units.widths["nfet"][0],
                       pfet=units.models["pfet"], pfet_width=units.widths["pfet"][0])


def candidates(count, seed):
    pairs = [(n, p) for n in LENGTHS for p in LENGTHS]
    chosen = np.random.default_rng(seed).choice(len(pairs), size=count, replace=count > len(pairs))
    return [{"nlength": pairs[index][0], "plength": pairs[index][1]} for index in chosen]


def one_process(kit, corner, body, sizes, folder, number):
    """A complete deck for one candidate, run by its own ngspice -b."""
    text = body
    for name, value in sizes.items():
        text = re.sub(rf"(\.param .*\b{name}=)\S+", rf"\g<1>{value!r}", text)
    deck = folder / f"candidate-{number:03d}.sp"
    deck.write_text("\n".join([f"* odewear benchmark candidate {number}", kit.header(corner).rstrip(), text.strip(),
                               ".control", "op", f"print {' '.join(VECTORS)}", ".endc", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    values = {name: float(value) for name, value in PRINTED.findall(done.stdout)}
    if done.returncode or set(values) != set(VECTORS):
        (folder / f"candidate-{number:03d}.log").write_text(done.stdout + done.stderr)
        raise RuntimeError(f"ngspice -b failed on candidate {number}; see {folder / f'candidate-{number:03d}.log'}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m odewear.benchmark")
    parser.add_argument("--count", type=int, default=50)
    parser.add_argument("--corner", default="tt_27")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--folder", default="build/bench")
    parser.add_argument("--limits", default="signoff/por.limits.toml")
    parser.add_argument("--units", default="sizing/units.toml")
    arguments = parser.parse_args(argv)

    kit = Kit()
    corner = {corner.name: corner for corner in read_corners(arguments.limits)}[arguments.corner]
    body = circuit(read_units(arguments.units))
    sizes = candidates(arguments.count, arguments.seed)
    folder = spiceinit(Path(arguments.folder).resolve())

    # one process a candidate
    start = time.perf_counter()
    separate = [one_process(kit, corner, body, candidate, folder, number) for number, candidate in enumerate(sizes)]
    separate_time = time.perf_counter() - start

    # one batch session
    start = time.perf_counter()
    session = Session(corner, body + ".op\n", folder=folder / "session", kit=kit, title="odewear benchmark")
    load_time = time.perf_counter() - start
    start = time.perf_counter()
    results = [session.run(Request(parameters=candidate, vectors=VECTORS)) for candidate in sizes]
    batch_time = time.perf_counter() - start
    session.stop()

    failed = [result for result in results if not result.ok]
    if failed:
        print(f"{len(failed)} failed candidates in the batch session, first: {failed[0].reason} ({failed[0].log})")
        return 1
    difference = max(abs(result.values[name] - values[name]) / max(abs(values[name]), 1e-15)
                     for result, values in zip(results, separate) for name in VECTORS)

    count = len(sizes)
    print(f"{count} candidates at {corner.name}: operating point of two mirrors, five transistor units and a resistor unit")
    print(f"one ngspice -b a candidate  {separate_time:8.2f} s  ({1e3 * separate_time / count:.1f} ms a candidate)")
    print(f"batch session, model load   {load_time:8.2f} s")
    print(f"batch session, candidates   {batch_time:8.2f} s  ({1e3 * batch_time / count:.1f} ms a candidate)")
    print(f"ratio without the load      {separate_time / batch_time:8.1f}")
    print(f"ratio with the load         {separate_time / (batch_time + load_time):8.1f}")
    print(f"largest relative difference between the two  {difference:.1e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
