import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..kit import Kit
from .deck import compose
from .log import SpiceError, figures
from .runner import batch

BENCHES = "benches"

# figures of the project's own, printed by the benches beside the specification's
OWN_LIMITS = {
    ("ramp_10us", "low_to_2v55"): (-math.inf, 0.3),
    ("ramp_10ms", "low_to_2v55"): (-math.inf, 0.3),
}


def run(kit, corner, cells, bench, folder, parameters=None, seed=None):
    """The log of one bench deck on the cells at one corner, composed as signoff composes it."""
    return batch(compose(kit.header(corner, seed=seed), cells, bench, parameters), folder)


def trip_figures(kit, corner, cells, bench, folder, parameters=None):
    return figures(run(kit, corner, cells, bench, folder, parameters), ("fall_v", "rise_v", "hyst_mv"))


def trip_bench(netlist, kit, corner, folder, seed=None, benches=BENCHES):
    """One run of the specification's trip bench: (fall, rise) and a reason when the run can't be judged."""
    text = (Path(benches) / "trip.sp").read_text()
    try:
        printed = figures(run(kit, corner, netlist, text, folder, seed=seed), ("fall_v", "rise_v"))
    except SpiceError as error:
        return None, str(error)
    return (printed["fall_v"], printed["rise_v"]), None


def mismatch_trips(netlist, corner, samples, workers, folder, first_seed=1, kit=None):
    """The trips of each fixed-seed mismatch sample in the trip bench, as (seed, trips, reason).

    Each sample is a deck of its own with its own seed, run by an ngspice of its own, so no sample can repeat
    another's draw.
    """
    kit = kit or Kit()

    def work(seed):
        result, reason = trip_bench(netlist, kit, corner, Path(folder) / f"sample-{seed:03d}", seed=seed)
        return seed, result, reason

    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(work, range(first_seed, first_seed + samples)))
