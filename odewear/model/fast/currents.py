import numpy as np

from ..equations import HOLD_SUPPLY, QUIESCENT_SUPPLY, STACKS, THRESHOLD_VDS
from ..ladder import EquationError
from .devices import DeviceRows
from .solvers import root

# inverter outputs to a tenth of a microvolt move the supply current by under 0.1 nA and the hold margin by under 0.1 uV
INVERTER_TOLERANCE = 1e-7
THRESHOLD_GATES = np.linspace(0.2, 2.5, 461)


class Currents(DeviceRows):
    """The inverters of the output chain, the supply current at rest, the groups' thresholds and the hold at a low
    supply. The block at rest stands on the taps, the settling and the cells of Trips, which Rows joins to these."""

    def inverter(self, low, high, vin, vdd, kill=None):
        """Output of an inverter from its nmos and pmos groups, where their currents are equal, and that current.

        kill is the gate of the kill device, whose current adds to the nmos group's; rows without one have no units
        of it.
        """
        vin, vdd = np.broadcast_to(np.asarray(vin, float), (self.count,)), np.broadcast_to(np.asarray(vdd, float), (self.count,))

        def sink(vout):
            found = self.stack(low, vin, vout) if low in STACKS else self.fet(low, vin, vout)
            return found if kill is None else found + self.fet("mfk", kill, vout)

        def source(vout):
            return self.stack(high, vdd - vin, vdd - vout) if high in STACKS else self.fet(high, vdd - vin, vdd - vout)

        tiny = 1e-30
        vout = root(lambda out: np.log(np.maximum(sink(out), tiny)) - np.log(np.maximum(source(out), tiny)),
                    np.full(self.count, 1e-12), vdd - 1e-12, INVERTER_TOLERANCE, self.fail)
        return vout, sink(vout)

    def flag(self, ladder):
        """The flag and the current of its chain from vdd, as Block.flag: vdd and zero in rows without the chain,
        and None for the flag where no row has one."""
        drawn = self.chains["rf"] > 0
        if not drawn.any():
            return None, np.zeros(self.count)
        vdd = ladder.vdd
        top = self.chain("rt", ladder.tap_p, vdd, 3)[1]
        gate = top[np.arange(self.count), np.where(drawn, self.sense, 0)]
        count = np.maximum(self.chains["rf"], 1)

        def flowing(flag):
            return self.chain("rf", vdd, flag, 3, count=count)[0]

        def error(flag):
            tiny = 1e-30
            return np.log(np.maximum(flowing(flag), tiny)) - np.log(np.maximum(self.fet("mfs", gate, flag), tiny))

        flag = root(error, np.full(self.count, 1e-12), vdd - 1e-12, INVERTER_TOLERANCE, self.fail, active=drawn)
        return np.where(drawn, flag, vdd), np.where(drawn, flowing(flag), 0.0)

    def rest(self, vdd, closed):
        """The block at rest at each row's supply, the switch closed above the trip and open below it: supply
        current by part, in amperes, and the nodes of the output chain, as Block.quiescent and Block.hold."""
        if np.any(self.chains["rh"] > 0):
            raise EquationError("the fast equations have no pull-up chain on the hold gate")
        vdd = np.broadcast_to(np.asarray(vdd, float), (self.count,))
        ladder = self.taps(vdd, closed)
        cmp = self.settle(ladder)
        ncell, pcell = self.cell("n", ladder.tap_n, vdd, cmp), self.cell("p", vdd - ladder.tap_p, vdd, cmp)
        flag, flag_current = self.flag(ladder)
        gain, gain_current = self.inverter("mgn", "mgp", cmp, vdd)
        slow, slow_current = self.inverter("msn", "msp", gain, vdd, flag)
        hold, hold_current = self.inverter("mo1n", "mo1p", slow, vdd)
        rst, rst_current = self.inverter("mo2n", "mo2p", hold, vdd)
        parts = {"ladder": ladder.current, "ncell": ncell.single + self.fet("mpm", ncell.diode, vdd - cmp),
                 "pcell": pcell.single + pcell.ratio, "gain": gain_current,
                 "output": slow_current + hold_current + rst_current, "supply": flag_current}
        nodes = {"vdd": vdd, "cmp": cmp, "gain": gain, "slow": slow, "hold": hold, "rst_n": rst}
        return parts, nodes | {"flag": np.where(self.chains["rf"] > 0, vdd if flag is None else flag, np.nan)}

    def quiescent(self, vdd=QUIESCENT_SUPPLY):
        """Supply current at rest above the trip, by part, in amperes, as Block.quiescent."""
        return self.rest(vdd, True)

    def threshold(self, name, vds=THRESHOLD_VDS):
        """Threshold of a group by the largest-slope extrapolation of its current at a small drain voltage."""
        gates = np.broadcast_to(THRESHOLD_GATES[None, :], (self.count, len(THRESHOLD_GATES)))
        currents = self.fet(name, gates, vds)
        slopes = np.gradient(currents, THRESHOLD_GATES, axis=1)
        best = np.argmax(slopes, axis=1)
        rows = np.arange(self.count)
        return THRESHOLD_GATES[best] - currents[rows, best] / slopes[rows, best] - vds / 2

    def hold(self, vdd=HOLD_SUPPLY):
        """The hold device's gate drive at a low supply, with rst_n low and so the switch open, against its threshold."""
        return held(self.rest(vdd, False)[1], self.threshold("mo2n"))


def held(nodes, threshold):
    return {"vdd": nodes["vdd"], "cmp": nodes["cmp"], "gain": nodes["gain"], "slow": nodes["slow"], "gate": nodes["hold"],
            "threshold": threshold, "margin": nodes["hold"] - threshold, "rst_n": nodes["rst_n"], "flag": nodes["flag"]}

