import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from odewear.model import equations, timing
from odewear.model.fast.checks import predict
from odewear.runs import timing as timing_runs
from odewear.model.ladder import EquationError
from odewear.model.timing import Gates
from odewear.kit import Kit, read_corners
from odewear.tables import Tables

ROOT = Path(__file__).parent.parent
LIMITS = ROOT / "signoff/por.limits.toml"
SIZING = ROOT / "sizing/por.toml"
BENCHES = ROOT / "benches"
TABLES = ROOT / "build/lut"
NETLIST = ROOT / "cells/por.spice"
CORNERS = {corner.name: corner for corner in read_corners(LIMITS)}
# round numbers for the hand calculations, not the kit's
OXIDE = {"nfet": 3e-3, "pfet": 3e-3}


def parts():
    return {"nfet": {"model": "n", "width": 2.0}, "pfet": {"model": "p", "width": 2.0}, "logic": {"length": 1.0},
            "gain": {"length": 0.5, "cap_length": 15.0, "caps": 2},
            "filter": {"length": 20.0, "nfets": 4, "pfets": 4, "cap_length": 10.0, "caps": 10},
            "output": {"length": 0.5, "nfets": 16, "pfets": 2, "hold_pfets": 8, "cap_length": 4.0, "hold_caps": 40}}


class Devices:
    """Groups as plain functions of their gate and drain voltages, for hand calculations; absent groups are off."""

    def __init__(self, fets=None, stacks=None):
        self.fets, self.stacks = fets or {}, stacks or {}

    def fet(self, name, vgs, vds, vsb=0.0):
        vgs, vds = np.broadcast_arrays(np.asarray(vgs, float), np.asarray(vds, float))
        return self.fets.get(name, lambda gate, drain: 0 * gate)(vgs, vds)

    def stack(self, name, vg, vd):
        vg, vd = np.broadcast_arrays(np.asarray(vg, float), np.asarray(vd, float))
        return self.stacks.get(name, lambda gate, drain: 0 * gate)(vg, vd)


def stimuli(**changed):
    # made-up stimuli and limits, so that the checks are held to values of the test's own
    values = dict(supply=3.0, dip_supply=2.0, dip=100e-9, edge=10e-9, brownout_edge=1e-6, brownout_supply=2.0,
                  ramp_supply=3.0, rise=10e-6, load=1e-12, detect=10e-6, ramp_low=0.2, window=2.8)
    return timing.Stimuli(**{**values, **changed})


# hand calculations


def test_slow_node_delay_by_hand():
    # 630 fF on the slow node, 480 fF of pmos stack; 1 uA from 2.0 V plus the 0.381 V lift down to 1.0 V
    devices = Devices(stacks={"msn": lambda gate, drain: 1e-6 + 0 * gate})
    found = timing.slow_fall(devices, parts(), OXIDE, 2.0, 1.0, np.array([1.0, 2.5]))
    assert found[0] == pytest.approx(630e-15 * (1.0 + 240e-15 * 1.0 / 630e-15) / 1e-6, rel=1e-9)
    assert found[1] == pytest.approx(630e-15 * 1.0 / 1e-6, rel=1e-9)


def test_slow_node_that_cannot_fall_has_no_delay():
    devices = Devices(stacks={"msn": lambda gate, drain: 1e-9 + 0 * gate, "msp": lambda gate, drain: 1e-6 + 0 * gate})
    assert np.isnan(timing.slow_fall(devices, parts(), OXIDE, 2.0, 1.0, 1.0))


def test_hold_peak_by_hand():
    # a 100 uA/V pull-down against 966 fF to vdd and 48 fF to vss, 1.3 V in 10 ns
    conductance, up, down = 1e-4, 966e-15, 48e-15
    devices = Devices(fets={"mo1n": lambda gate, drain: conductance * drain})
    found = timing.hold_peak(devices, parts(), OXIDE, 2.0, 3.3, 10e-9, 3.3)
    expected = up * 1.3e8 / conductance * (1 - math.exp(-conductance * 10e-9 / (up + down)))
    assert float(found) == pytest.approx(expected, rel=1e-3)


def test_hold_peak_rises_with_the_lagging_pmos():
    devices = Devices(fets={"mo1n": lambda gate, drain: 1e-4 * drain,
                            "mo1p": lambda gate, drain: 2e-5 * np.maximum(gate - 0.8, 0.0) * np.minimum(drain, 1.0)})
    lagging, following = timing.hold_peak(devices, parts(), OXIDE, 2.0, 3.3, 10e-9, np.array([2.0, 3.3]))
    assert lagging > following


def test_slow_node_after_the_dip_by_hand():
    # the reversed stack as 1 uA/V into the dipped vdd: 630 ns against 300 ns
    devices = Devices(stacks={"msp": lambda gate, drain: 1e-6 * drain})
    found = timing.slow_after_dip(devices, parts(), OXIDE, 2.0, 3.3, 300e-9)
    assert float(found) == pytest.approx(2.0 + 1.3 * math.exp(-300e-9 / 630e-9), rel=1e-4)


def test_ramp_without_a_sink_follows_vdd():
    gate, rst = timing.ramp_hold(Devices(), parts(), OXIDE, 3.3, 10e-6, 2e-12)
    assert float(rst) == pytest.approx(1.0, abs=1e-6)
    assert float(gate) == pytest.approx(966 / (966 + 48), rel=1e-6)


def test_ramp_by_hand():
    # rst_n settles towards C rate / k = 66 mV with a 10 uA/V hold device
    devices = Devices(fets={"mo2n": lambda gate, drain: 1e-5 * drain})
    _, rst = timing.ramp_hold(devices, parts(), OXIDE, 3.3, 10e-6, 2e-12)
    settled = 2e-12 * 0.33e6 / 1e-5
    assert float(rst) == pytest.approx(settled + (0.5 - settled) * math.exp(-0.5 / settled), rel=1e-3)


def test_slow_node_on_the_ramp_by_hand():
    # 10 fF of the hold inverter's gate couples 3.3 nA at 0.33 V/us, against a kill device of 1 uA/V above 0.7 V
    devices = Devices(fets={"mfk": lambda gate, drain: 1e-6 * drain * (gate > 0.7)})
    found = timing.ramp_slow(devices, np.array([1.0, 0.5]), 0.33e6, 10e-15, 100e-15)
    assert found == pytest.approx([3.3e-9 / 1e-6, 0.5 * 0.1], rel=1e-6)
    assert float(timing.ramp_slow(Devices(), 1.0, 0.33e6, 10e-15, 100e-15)) == pytest.approx(0.1, rel=1e-12)


def test_a_kill_device_lets_the_hold_inverter_lift_the_gate_further():
    # the hold inverter's pmos conducts 1 uA per volt of its gate drive times its drain voltage
    pmos = {"mo1p": lambda gate, drain: 1e-6 * gate * drain}
    plain = timing.ramp_hold(Devices(fets=pmos), parts(), OXIDE, 3.3, 10e-6, 2e-12)[0]
    killed = timing.ramp_hold(Devices(fets={**pmos, "mfk": lambda gate, drain: 1e-5 * drain}), parts(), OXIDE, 3.3,
                              10e-6, 2e-12)[0]
    assert float(plain) < float(killed) < 1.0


def test_sink_by_hand():
    devices = Devices(fets={"mo2n": lambda gate, drain: 1e-5 * drain, "mo2p": lambda gate, drain: 1e-6 * gate * drain})
    assert float(timing.sink(devices, 1.0, 1.0, 0.3)) == pytest.approx(3e-6)
    assert float(timing.sink(devices, 1.0, 0.5, 0.3)) == pytest.approx(3e-6 - 0.35e-6)


def at_bias(scale):
    """The capacitors of parts() at `scale` times their oxide capacitance, with no drain overlap."""
    found = {name: Gates.flat(scale * unit.capacitance[..., 0])
             for name, (_, unit) in timing.capacitors(parts(), OXIDE).items()}
    return {**found, "drains": 0.0}


def test_ramp_takes_the_capacitors_at_bias():
    # half the hold capacitors and half the hold device's gate: 480 fF and 6 fF of output pmos against 24 fF
    gate, rst = timing.ramp_hold(Devices(), parts(), OXIDE, 3.3, 10e-6, 2e-12, gates=at_bias(0.5))
    assert float(gate) == pytest.approx((480 + 6) / (480 + 6 + 24), rel=1e-6)
    assert float(rst) == pytest.approx(1.0, abs=1e-6)


def test_charge_of_a_capacitor_at_bias_by_hand():
    # 1 fF at 0 V rising to 3 fF at 1 V, then flat
    gates = Gates([0.0, 1.0], [1e-15, 3e-15])
    capacitance, charge = gates.at(np.array([-0.5, 0.0, 0.5, 1.0, 2.0]))
    assert capacitance == pytest.approx([1e-15, 1e-15, 2e-15, 3e-15, 3e-15])
    assert charge == pytest.approx([-0.5e-15, 0.0, 0.75e-15, 2e-15, 5e-15])


def test_charge_of_capacitors_of_many_rows():
    gates = Gates([0.0, 1.0, 2.0], [[1e-15, 1e-15, 1e-15], [2e-15, 4e-15, 4e-15]])
    assert gates.at(np.array([2.0, 1.5]))[1] == pytest.approx([2e-15, 5e-15])
    assert gates.at(np.array([[0.5, 0.5], [1.0, 1.0]]))[1] == pytest.approx(np.array([[0.5e-15, 1.25e-15],
                                                                                       [1e-15, 3e-15]]))


class Cells(Devices):
    """Devices whose cells put a fixed current into cmp, with the ladder's taps anywhere."""

    def __init__(self, current, fets=None):
        super().__init__(fets)
        self.current = current

    def taps(self, vdd, closed):
        return SimpleNamespace(tap_n=0 * np.asarray(vdd), tap_p=0 * np.asarray(vdd))

    def cell(self, side, gate, vdd, cmp):
        return SimpleNamespace(output=self.current / 2 + 0 * np.asarray(cmp, float))


def test_comparator_slew_by_hand():
    # 1 nA out of 180 fF of gain capacitors and 6 fF of gain gates, down from 2.0 V to 1.0 V, where the gain
    # stage's pmos switches on at 1 mA
    devices = Cells(-1e-9, {"mgp": lambda gate, drain: np.where(gate > 1.0 + 1e-9, 1e-3, 0.0)})
    found = timing.comparator_slew(devices, parts(), OXIDE, np.array([2.0]))
    assert float(found[0]) == pytest.approx(186e-15 * 1.0 / 1e-9, rel=1e-3)


def test_comparator_slew_follows_the_capacitors_at_bias():
    devices = Cells(-1e-9, {"mgp": lambda gate, drain: np.where(gate > 1.0 + 1e-9, 1e-3, 0.0)})
    found = timing.comparator_slew(devices, parts(), OXIDE, np.array([2.0]), gates=at_bias(0.5))
    assert float(found[0]) == pytest.approx(96e-15 * 1.0 / 1e-9, rel=1e-3)


@pytest.mark.parametrize("current, gain", [(1e-9, 1e-3), (-1e-9, 0.0)])
def test_cells_that_never_switch_the_gain_stage_have_no_slew(current, gain):
    devices = Cells(current, {"mgp": lambda gate, drain: gain + 0 * gate})
    assert np.isnan(timing.comparator_slew(devices, parts(), OXIDE, np.array([2.0]))[0])


def test_switching_point_by_hand():
    devices = Devices(fets={"mo1n": lambda gate, drain: gate ** 2, "mo1p": lambda gate, drain: 4 * gate ** 2})
    assert timing.switching_point(devices, np.array([2.0, 3.0])) == pytest.approx([4 / 3, 2.0], rel=1e-6)


def test_blocks_broadcast_against_their_rows():
    rows = [SimpleNamespace(fet=lambda name, gate, drain, body, scale=scale: scale * gate * drain,
                            stack=lambda name, gate, drain, scale=scale: scale * (gate + drain)) for scale in (1.0, 2.0)]
    devices = timing.Blocks(rows)
    assert devices.fet("mo1n", np.array([1.0, 2.0]), 3.0) == pytest.approx([3.0, 12.0])
    assert devices.stack("msn", 1.0, np.array([1.0, 2.0])) == pytest.approx([2.0, 6.0])


def test_gate_oxide_of_the_kit():
    # 3.9 epsilon_0 over 11.6 nm and 11.75 nm, the thick-oxide cards' toxe
    kit = Kit()
    assert timing.oxide(kit, CORNERS["tt_27"], "sky130_fd_pr__nfet_g5v0d10v5") == pytest.approx(2.977e-3, rel=1e-3)
    assert timing.oxide(kit, CORNERS["tt_27"], "sky130_fd_pr__pfet_g5v0d10v5") == pytest.approx(2.939e-3, rel=1e-3)


def test_gate_overlap_of_the_kit():
    # cgso and cgdo of the thick-oxide cards at tt, where their oxide ratio is 1
    kit = Kit()
    assert timing.overlap(kit, CORNERS["tt_27"], "sky130_fd_pr__nfet_g5v0d10v5") == pytest.approx(2 * 2.754679e-10)
    assert timing.overlap(kit, CORNERS["tt_27"], "sky130_fd_pr__pfet_g5v0d10v5", ("cgdo",)) \
        == pytest.approx(1.94171e-10)


@pytest.mark.parametrize("cards, words", [
    ({"a.1": {"cgso": "1e-10", "cgdo": "1e-10"}, "a.2": {"cgso": "2e-10", "cgdo": "1e-10"}}, "give overlaps"),
    ({"a.1": {"cgso": "1e-10"}}, "gives no cgso or cgdo"),
    ({}, "has no model cards"),
])
def test_gate_overlap_fails_on_unusable_cards(monkeypatch, cards, words):
    with_cards(monkeypatch, cards)
    with pytest.raises(EquationError, match=words):
        timing.overlap(object(), CORNERS["tt_27"], "a")


@pytest.mark.parametrize("cards, words", [
    ({"a.1": {"toxe": "1e-8", "epsrox": "3.9"}, "a.2": {"toxe": "1.1e-8", "epsrox": "3.9"}}, "give gate capacitances"),
    ({"a.1": {"epsrox": "3.9"}}, "gives no toxe"),
    ({"a.1": {"toxe": "-1e-8", "epsrox": "3.9"}}, "gate capacitance of -"),
    ({}, "has no model cards"),
])
def test_gate_oxide_fails_on_unusable_cards(monkeypatch, cards, words):
    with_cards(monkeypatch, cards)
    with pytest.raises(EquationError, match=words):
        timing.oxide(None, CORNERS["tt_27"], "a")


def with_cards(monkeypatch, cards):
    """The kit's subcircuit of any model as these model cards, with no corner parameters."""
    circuit = SimpleNamespace(models=cards, path=Path("models.spice"))
    monkeypatch.setattr(timing, "subcircuit", lambda kit, corner, model: circuit)
    monkeypatch.setattr(timing, "corner_parameters", lambda kit, corner: {})


# inputs


@pytest.mark.parametrize("section, key, value, words", [
    ("filter", "cap_length", None, r"\[filter\] has no cap_length"),
    ("output", "hold_caps", 1.5, "not a whole number"),
    ("output", "hold_caps", True, "not a number"),
    ("filter", "length", -20.0, "not a positive size"),
    ("output", "nfets", "sixteen", "not a number"),
    ("nfet", "model", "", "not a model name"),
])
def test_garbled_sizing_fails(section, key, value, words):
    sizing = parts()
    if value is None:
        del sizing[section][key]
    else:
        sizing[section][key] = value
    with pytest.raises(EquationError, match=words):
        timing.check_sizing(sizing)


def test_sizing_without_a_section_fails():
    sizing = parts()
    del sizing["logic"]
    with pytest.raises(EquationError, match=r"no \[logic\]"):
        timing.check_sizing(sizing)


def test_sizing_of_candidate_arrays_is_read():
    sizing = parts()
    sizing["output"]["hold_caps"] = np.array([16, 40])
    timing.check_sizing(sizing)
    assert timing.loads(sizing, OXIDE)["hold"] == pytest.approx([3e-15 * 132, 3e-15 * 322])


def test_the_kill_device_adds_nothing_to_the_slow_or_gain_node():
    """The loads count gates alone on both nodes, the slow stacks' drains left out, so the kill device, whose drain
    is on the slow node and whose gate is on the flag, is left out with them."""
    sizing = parts()
    plain = timing.loads(sizing, OXIDE)
    sizing["supply"] = {"resistors": 15, "tap": 4, "length": 2.0, "kill_length": 0.5}
    assert timing.loads(sizing, OXIDE) == plain


def test_the_flag_stays_low_at_the_benches_low_supply():
    """The timing equations leave out the kill device's current, which holds only while the sense device keeps the
    flag low at the dip's and the brownout's supply, with rst_n still high."""
    from odewear.model import fast

    if not all((TABLES / f"{name}.npz").is_file() for name in CORNERS):
        pytest.fail(f"the device tables of the fifteen corners are not in {TABLES}: run make tables")
    engine = fast.Engine(TABLES, LIMITS, benches=BENCHES)
    sizing = equations.read_sizing(SIZING)
    rows = fast.Rows(engine, [fast.Row(sizing, engine.corners[name]) for name in CORNERS])
    for supply in {engine.stimuli().dip_supply, engine.stimuli().brownout_supply}:
        flag, _ = rows.flag(rows.taps(np.full(rows.count, supply), True))
        kill = rows.fet("mfk", flag, np.full(rows.count, supply))
        assert not rows.failed.any()
        assert flag.max() < 0.1 and kill.max() < 5e-9, dict(zip(CORNERS, zip(flag, kill)))


def benches(folder, glitch=".param low=2.0 edge=10n dip=100n", ramp=".param rise=10u\nch rst vdd 1p",
            brownout=".param low=1.9 edge=1u"):
    folder.mkdir(exist_ok=True)
    for name, text in (("glitch", glitch), ("ramp_10us", ramp), ("brownout", brownout)):
        (folder / f"{name}.sp").write_text(f"* {name}\n{text}\n.end\n")
    return folder


def test_stimuli_are_read_from_the_decks_and_the_supply_from_the_corners(tmp_path):
    found = timing.read_stimuli(benches(tmp_path / "benches"), LIMITS)
    assert (found.supply, found.dip_supply, found.dip, found.edge) == pytest.approx((3.3, 2.0, 100e-9, 10e-9))
    assert (found.brownout_supply, found.brownout_edge, found.window) == pytest.approx((1.9, 1e-6, 2.85))
    # 1 pF from rst_n at 0.3 V to vdd at 1.0 V, and with rst_n at 0.2 V
    assert (found.charge(), found.charge(1.5)) == pytest.approx((0.7e-12, 0.8e-12))


def test_corners_of_two_supplies_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(Path(LIMITS).read_text() + '\n[[corner]]\nname = "tt_27_low"\nprocess = "tt"\nvdd = 3.0\ntemp = 27\n')
    with pytest.raises(EquationError, match="2 supplies"):
        timing.read_stimuli(benches(tmp_path / "benches"), limits)


@pytest.mark.parametrize("change, words", [
    ({"glitch": ".param edge=10n dip=100n"}, "sets no low"),
    ({"glitch": ".param low=two edge=10n dip=100n"}, "parameter two"),
    ({"brownout": ".param edge=1u"}, "brownout.sp sets no low"),
    ({"ramp": ".param rise=10u"}, "0 capacitors to vdd"),
    ({"ramp": ".param rise=10u\nch rst vdd 1p\nch2 rst2 vdd 1p"}, "2 capacitors to vdd"),
])
def test_garbled_decks_fail(tmp_path, change, words):
    with pytest.raises(EquationError, match=words):
        timing.read_stimuli(benches(tmp_path / "benches", **change), LIMITS)


def test_missing_deck_fails(tmp_path):
    folder = benches(tmp_path / "benches")
    (folder / "glitch.sp").unlink()
    with pytest.raises(EquationError, match="no bench deck"):
        timing.read_stimuli(folder, LIMITS)


@pytest.mark.parametrize("text, words", [
    ('[[spec]]\nname = "ramp_10us_low"\nmax = 0.3\nunit = "V"\n', "no brownout_detect row"),
    ('[[spec]]\nname = "brownout_detect"\nmax = 20\nunit = "ms"\n[[spec]]\nname = "ramp_10us_low"\nmax = 0.3\nunit = "V"\n',
     "is in 'ms'"),
    ("[[spec]\nname = ", "cannot be read"),
])
def test_garbled_limits_fail(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(EquationError, match=words):
        timing.read_limits(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(EquationError, match="no limits file"):
        timing.read_limits(tmp_path / "limits.toml")


def test_netlist_without_the_block_fails(tmp_path):
    with pytest.raises(EquationError, match="no netlist"):
        timing_runs.block_netlist(tmp_path / "por.spice")
    (tmp_path / "por.spice").write_text(".subckt pair a b\n.ends\n")
    with pytest.raises(EquationError, match="defines no subcircuit por"):
        timing_runs.block_netlist(tmp_path / "por.spice")


def test_decks_carry_the_stimuli():
    deck = timing_runs.dip_deck("* header\n", ".subckt por vdd vss rst_n\n.ends\n", stimuli(), 1.0734)
    assert "pwl(0 3 1e-06 3 2e-06 2 1.2e-05 2)" in deck
    assert "when v(xq.slow)=1.073400 fall=1" in deck
    deck = timing_runs.glitch_deck("* header\n", ".subckt por vdd vss rst_n\n.ends\n", stimuli())
    assert "pwl(0 3 2e-07 3 2.1e-07 2 3.1e-07 2 3.2e-07 3)" in deck and "ch rst vdd 1e-12" in deck


def test_missing_sizing_fails_the_command(tmp_path, capsys):
    assert timing_runs.main([str(tmp_path / "por.toml"), "--limits", str(LIMITS), "--benches", str(BENCHES)]) == 1
    assert "no sizing file" in capsys.readouterr().err


# picks and checks


@pytest.mark.parametrize("values, index", [([2.0, 1.0], 1), ([1.0, 2.0], 0), ([1.0, math.nan], 1)])
def test_least(values, index):
    assert timing.least(values) == index


@pytest.mark.parametrize("values, index", [([2.0, 1.0], 0), ([1.0, 2.0], 1), ([math.nan, 2.0], 0)])
def test_greatest(values, index):
    assert timing.greatest(values) == index


def figures(fall=(200e-9, 1e-6), detect=(5e-6, 8e-6), peak=(0.3, 0.4), threshold=(0.8, 0.8), charge=(0.9e-12, 1e-12),
            names=("ss_m40", "fs_m40")):
    return {"corner": list(names), "fall": np.array(fall), "detect": np.array(detect), "peak": np.array(peak),
            "threshold": np.array(threshold), "charge": np.array(charge)}


def met(found, stimuli_=None):
    return [row[-1] for row in timing.verdicts(found, stimuli_ or stimuli())]


def test_checks_just_inside_every_limit_are_met():
    # 1 pF from rst_n at 0.2 V to vdd at 1.0 V is 0.8 pC
    assert met(figures(fall=(100e-9 * (1 + 1e-6), 1e-6), detect=(10e-6 * (1 - 1e-6), 1e-6), peak=(0.8 - 1e-6, 0.1),
                       charge=(0.8e-12, 1e-12))) == [True] * 4


@pytest.mark.parametrize("changes, missed", [
    ({"fall": (100e-9 * (1 - 1e-6), 1e-6)}, [0]),
    ({"detect": (5e-6, 10e-6 * (1 + 1e-6))}, [1]),
    ({"peak": (0.3, 0.8 + 1e-6)}, [2]),
    ({"charge": (0.8e-12 * (1 - 1e-6), 1e-12)}, [3]),
    ({"fall": (math.nan, 1e-6)}, [0]),
    ({"detect": (math.nan, 1e-6)}, [1]),
    ({"peak": (math.nan, 0.4)}, [2]),
    ({"charge": (1e-12, math.nan)}, [3]),
])
def test_checks_just_past_a_limit_are_missed(changes, missed):
    found = met(figures(**changes))
    assert [number for number, value in enumerate(found) if not value] == missed


@pytest.mark.parametrize("fall, detect, fastest, slowest", [((200e-9, 1e-6), (5e-6, 8e-6), "ss_m40", "fs_m40"),
                                                             ((1e-6, 200e-9), (8e-6, 5e-6), "fs_m40", "ss_m40")])
def test_checks_pick_the_fastest_and_slowest_corner(fall, detect, fastest, slowest):
    rows = timing.verdicts(figures(fall=fall, detect=detect), stimuli())
    assert (rows[0][1], rows[1][1]) == (fastest, slowest)


@pytest.mark.parametrize("peak, threshold, worst", [((0.3, 0.4), (0.8, 0.6), "fs_m40"), ((0.4, 0.3), (0.6, 0.8), "ss_m40")])
def test_checks_pick_the_least_hold_margin(peak, threshold, worst):
    assert timing.verdicts(figures(peak=peak, threshold=threshold), stimuli())[2][1] == worst


@pytest.mark.parametrize("charge, lowest", [((0.9e-12, 1e-12, 2e-12), "ss_m40"), ((1e-12, 0.9e-12, 2e-12), "fs_m40")])
def test_checks_pick_the_least_charge_of_every_corner(charge, lowest):
    found = figures(charge=charge, names=("ss_m40", "fs_m40", "tt_27"), fall=(200e-9, 1e-6, 1e-6),
                    detect=(5e-6, 8e-6, 8e-6), peak=(0.3, 0.4, 0.4), threshold=(0.8, 0.8, 0.8))
    assert timing.verdicts(found, stimuli())[3][1] == lowest


@pytest.mark.parametrize("equation, bench, agrees", [
    (1.5 * (1 + 1e-6), 1.0, False), (1.0, 1.5 * (1 + 1e-6), False), (1.49, 1.0, True), (1.0, 1.49, True),
    (1.0, 0.0, False), (math.nan, 1.0, False),
])
def test_agreement_within_the_tolerance(equation, bench, agrees):
    assert timing_runs.Point("point", "tt_27", equation, bench, "V").agrees is agrees


@pytest.mark.parametrize("equation, bench, agrees", [
    (1.0, 1.25 * (1 + 1e-6), False), (1.25 * (1 + 1e-6), 1.0, False), (1.0, 1.249, True), (1.249, 1.0, True),
])
def test_the_detection_agrees_within_its_own_tolerance(equation, bench, agrees):
    assert timing_runs.Point("detection", "ss_m40", equation, bench, "us", timing.DETECT_TOLERANCE).agrees is agrees


# against the benches on the committed block


@pytest.fixture(scope="module")
def predicted():
    # make test builds the tables first, so missing ones are a failure here, never a skip
    if not all((TABLES / f"{name}.npz").is_file() for name in CORNERS):
        pytest.fail(f"the device tables of the fifteen corners are not in {TABLES}: run make tables")
    return predict(SIZING, TABLES, LIMITS, BENCHES)


@pytest.fixture(scope="module")
def setting():
    sizing = equations.read_sizing(SIZING)
    timing.check_sizing(sizing)
    return sizing, Tables(TABLES), Kit(), timing.read_stimuli(BENCHES, LIMITS), timing_runs.block_netlist(NETLIST)


@pytest.mark.slow
def test_committed_block_meets_the_timing_checks(predicted):
    rows = timing.verdicts(predicted, timing.read_stimuli(BENCHES, LIMITS))
    assert all(row[-1] for row in rows), timing.report(predicted, rows)


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="listed miss odewear:miss:slow_node_delay: the equation takes the gain stage as "
                   "switching at once, and at ff_m40 its node takes about 0.24 us from half of vdd to 0.9 of it")
def test_slow_node_delay_agrees_with_the_bench_at_the_fastest_corner(predicted, setting, tmp_path):
    sizing, tables, kit, found, netlist = setting
    fastest = predicted["corner"][timing.least(predicted["fall"])]
    point, _ = timing_runs.slow_point(sizing, tables, CORNERS[fastest], kit, found, netlist, tmp_path)
    assert point.agrees, f"{point.equation:.0f} ns against {point.bench:.0f} ns at {fastest}"


@pytest.mark.slow
def test_hold_peak_agrees_with_the_glitch_bench(setting, tmp_path):
    sizing, tables, kit, found, netlist = setting
    point, _ = timing_runs.glitch_point(sizing, tables, CORNERS[timing.GLITCH_CORNER], kit, found, netlist, tmp_path)
    assert point.agrees, f"{point.equation:.3f} V against {point.bench:.3f} V"


@pytest.mark.slow
def test_gates_at_bias_match_a_transient(setting, tmp_path):
    from odewear.spice.log import values
    from odewear.spice.runner import batch as ngspice

    # 1 uA into each unit's gate from 0 V to 0.3 V across: a hold capacitor and a unit of the hold device, whose
    # overlap is most of its capacitance there
    sizing, tables, kit, _, _ = setting
    corner = CORNERS["ss_m40"]
    output = sizing["output"]
    deck = "\n".join(["* gate charge of a unit driven by a current", kit.header(corner).rstrip(),
                      "ip hold 0 1u", f"xp 0 hold 0 0 {sizing['pfet']['model']} w=2 l={output['cap_length']:g}",
                      "in 0 ground 1u", f"xn 0 ground 0 0 {sizing['nfet']['model']} w=2 l={output['length']:g}",
                      ".tran 0.01n 20n uic", ".control", "run", "meas tran hold_s when v(hold)=-0.3",
                      "meas tran ground_s when v(ground)=0.3", "print hold_s ground_s", ".endc", ".end"]) + "\n"
    found = values(ngspice(deck, tmp_path))
    gates = timing.unit_gates(tables, kit, [(corner, sizing)])
    for name in ("hold", "hold_ground"):
        charge = float(gates[name].at(np.array([0.3]))[1][0])
        assert charge == pytest.approx(1e-6 * found[f"{name.split('_')[-1]}_s"], rel=0.1), name


@pytest.mark.slow
@pytest.mark.parametrize("corner", ["ss_m40", "fs_m40"])
def test_ramp_agrees_with_the_bench(setting, tmp_path, corner):
    sizing, tables, kit, found, netlist = setting
    point, _ = timing_runs.ramp_point(sizing, tables, CORNERS[corner], kit, found, netlist, tmp_path)
    assert point.agrees, f"{point.equation:.3f} V against {point.bench:.3f} V"
