import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from odewear.model import equations, fast
from odewear.runs import reference
from odewear.model.ladder import EquationError
from odewear.kit import Kit, read_corners

ROOT = Path(__file__).parent.parent
LIMITS = ROOT / "signoff/por.limits.toml"
TABLES = ROOT / "build/lut"
SIZING = ROOT / "sizing/por.toml"
CORNER = {corner.name: corner for corner in read_corners(LIMITS)}["tt_27"]
NFET, PFET = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"
GROUPS = ("mna", "mpl", "mpm", "mnl", "mnm")
DELVTO = 1e-3
STEP, FINE = 1e-3, 1e-4
# the kit's delvto raises an nfet's threshold but lowers a pfet's threshold magnitude, and the equations shift magnitudes
SENSE = {"nfet": 1.0, "pfet": -1.0}


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def sizing():
    return equations.read_sizing(SIZING)


@pytest.fixture(scope="module")
def engine():
    # make test builds the tables first, so missing ones are a failure here, never a skip
    if not (TABLES / "tt_27.npz").is_file():
        pytest.fail(f"no device table of tt_27 in {TABLES}: run make tables")
    return fast.Engine(TABLES, LIMITS)


@pytest.fixture(scope="module")
def netlist():
    return reference.block(SIZING)


def units(sizing, name, shift=DELVTO):
    kind, _, count = equations.devices(sizing)[name]
    return {(f"x{name}{unit + 1}", sizing[kind]["model"]): shift for unit in range(count)}


def printed(changes):
    return "".join(f"applied_{copy}_{number} = {value}\n" for copy, number, value in changes)


# the deck


def test_block_deck_alters_each_instance_in_both_copies(netlist):
    shifts = {("xmna1", NFET): 1e-3, ("xmna2", NFET): 1e-3, ("xmpl1", PFET): -2e-3}
    deck = reference.block_deck("* models", netlist, 2.6, 2.8, 1e-3, shifts=shifts).splitlines()
    for copy in ("xfall", "xrise"):
        for number, ((instance, model), shift) in enumerate(shifts.items()):
            path = f"@m.{copy}.{instance}.m{model}[delvto]"
            assert f"let base_{copy}_{number} = {path}" in deck
            assert f"alter {path} = base_{copy}_{number} + {shift!r}" in deck
            assert f"let applied_{copy}_{number} = {path} - base_{copy}_{number}" in deck
            assert f"print applied_{copy}_{number}" in deck
    assert deck.index("print applied_xrise_2") < next(number for number, line in enumerate(deck) if line.startswith("dc "))


def test_block_deck_without_shifts_alters_nothing(netlist):
    deck = reference.block_deck("* models", netlist, 2.6, 2.8, 1e-3)
    assert "alter" not in deck and "applied" not in deck


@pytest.mark.parametrize("shifts, words", [
    ({("xmna9", NFET): 1e-3}, "no instance xmna9"),
    ({("xmpl1", NFET): 1e-3}, f"no instance xmpl1 of {NFET}"),
    ({("xfall", "por"): 1e-3}, "no instance xfall"),
    ({("xmna1", NFET): math.nan}, "not a finite number"),
    ({("xmna1", NFET): "1m"}, "not a finite number"),
])
def test_block_deck_with_an_unknown_or_garbled_shift_fails(netlist, shifts, words):
    with pytest.raises(EquationError, match=words):
        reference.block_deck("* models", netlist, 2.6, 2.8, 1e-3, shifts=shifts)


def test_cell_deck_shifts_only_its_own_cell(netlist):
    deck = reference.cell_deck("* models", netlist, "n", (2.7,), 1.3, 0.6, 2.0, 2e-3, {("xmpl1", PFET): 1e-3})
    assert f"alter @m.xcell.xmpl1.m{PFET}[delvto] = base_xcell_0 + 0.001" in deck.splitlines()
    with pytest.raises(EquationError, match="no instance xmpa1"):
        reference.cell_deck("* models", netlist, "n", (2.7,), 1.3, 0.6, 2.0, 2e-3, {("xmpa1", PFET): 1e-3})


# the printed change


SHIFTS = {("xmna1", NFET): 1e-3, ("xmpl1", PFET): -1e-3}


def test_applied_shifts_are_accepted():
    log = printed([("xfall", 0, "1.0000000000e-03"), ("xfall", 1, "-1.0000000000e-03"),
                   ("xrise", 0, "1.0000000000e-03"), ("xrise", 1, "-1.0000000000e-03")])
    reference.applied(log, reference.COPIES, SHIFTS)


@pytest.mark.parametrize("changes, words", [
    ([("xfall", 0, "1e-03"), ("xfall", 1, "0.0000000000e+00"), ("xrise", 0, "1e-03"), ("xrise", 1, "-1e-03")],
     "xmpl1 in xfall moved by 0, not -0.001"),
    ([("xfall", 0, "1e-03"), ("xfall", 1, "-1e-03"), ("xrise", 0, "1.1e-03"), ("xrise", 1, "-1e-03")],
     "xmna1 in xrise moved by 0.0011"),
    ([("xfall", 0, "1e-03"), ("xfall", 1, "-1e-03"), ("xrise", 0, "1e-03")], "printed no applied_xrise_1"),
    ([("xfall", 0, "1e-03"), ("xfall", 1, "-1e-03"), ("xrise", 0, "1e-03"), ("xrise", 1, "garbled")],
     "printed no applied_xrise_1"),
    ([("xfall", 0, "nan"), ("xfall", 1, "-1e-03"), ("xrise", 0, "1e-03"), ("xrise", 1, "-1e-03")],
     "printed no applied_xfall_0"),
])
def test_a_shift_that_did_not_take_fails(changes, words):
    with pytest.raises(EquationError, match=words):
        reference.applied(printed(changes), reference.COPIES, SHIFTS)


# the equations


def test_trip_shift_of_an_unknown_group_fails(engine, sizing):
    with pytest.raises(EquationError, match="no device group mxx"):
        fast.trip_shift(engine, sizing, "tt_27", "mxx", DELVTO)


# against ngspice


@pytest.fixture(scope="module")
def simulated(kit, sizing, engine, netlist, tmp_path_factory):
    """ngspice's falling trip of the plain block and with each group shifted, two runs at a time.

    Each run sweeps a window round the equations' trips, moved by the equations' shift of the falling trip, and
    starts from their node voltages.
    """
    folder = tmp_path_factory.mktemp("shift")
    found = fast.evaluate(engine, [sizing], ["tt_27"], sigma=False, hold=False)[0]["tt_27"]
    fall, rise, nodes = found.fall_v, found.rise_v, found.nodes
    moved = {name: fast.trip_shift(engine, sizing, "tt_27", name, SENSE[equations.devices(sizing)[name][0]] * DELVTO)
             for name in GROUPS}

    def work(name):
        shifts = {} if name == "plain" else units(sizing, name)
        centre = moved.get(name, 0.0)
        try:
            found = reference.centred_trip(kit, CORNER, netlist, folder / name, fall + centre, rise + centre, nodes,
                                           STEP, FINE, shifts)
            return name, found["fall_v"]
        except EquationError as error:
            return name, error

    with ThreadPoolExecutor(2) as pool:
        return dict(pool.map(work, ("plain", *GROUPS)))


def trip(found):
    if isinstance(found, Exception):
        raise found
    return found


@pytest.mark.slow
@pytest.mark.parametrize("name", GROUPS)
def test_trip_shift_matches_ngspice(sizing, engine, simulated, name):
    measured = trip(simulated[name]) - trip(simulated["plain"])
    kind = equations.devices(sizing)[name][0]
    predicted = fast.trip_shift(engine, sizing, "tt_27", name, SENSE[kind] * DELVTO)
    print(f"{name}: ngspice {1e3 * measured:+.3f} mV, equations {1e3 * predicted:+.3f} mV, ratio {predicted / measured:.3f}")
    assert abs(measured) > 10 * FINE
    assert math.copysign(1.0, predicted) == math.copysign(1.0, measured)
    assert predicted == pytest.approx(measured, rel=0.2)
