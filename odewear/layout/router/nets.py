import dataclasses

import klayout.db as db

from ..draw import DBU


@dataclasses.dataclass(frozen=True)
class Placement:
    """A drawn part placed at x, y (nm) under the name of its instance in the netlist."""

    name: str
    part: object
    x: int = 0
    y: int = 0

    def pins(self):
        shift = db.DVector(self.x * DBU, self.y * DBU)
        return [dataclasses.replace(pin, box=pin.box.moved(shift)) for pin in self.part.pins]


@dataclasses.dataclass(frozen=True)
class Terminal:
    """One pin of a net: the instance, its port and the pin's box in nm."""

    instance: str
    port: str
    layer: str
    box: db.Box

    def __str__(self):
        return f"{self.instance}.{self.port}"


def lines(text):
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def subcircuits(text):
    """{name: (ports, instances)} of every subcircuit in text; instances as (name, nets, subcircuit)."""
    found = {}
    current = None
    for line in lines(text):
        words = [word for word in line.split() if "=" not in word]
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            found[current][1].append((words[0], words[1:-1], words[-1]))
    return found


def connections(text, cell, ports=None):
    """{net: [(instance, port)]} of the subcircuit cell in text. A subcircuit not defined in text takes its ports
    from ports, a {subcircuit: port names} table."""
    found = subcircuits(text)
    if cell not in found:
        raise ValueError(f"the netlist has no subcircuit {cell}")
    known = {name: names for name, (names, _) in found.items()}
    known.update(ports or {})
    nets = {}
    for instance, wires, subcircuit in found[cell][1]:
        if subcircuit not in known:
            raise ValueError(f"{instance} is an instance of {subcircuit}, whose ports are not known")
        names = known[subcircuit]
        if len(names) != len(wires):
            raise ValueError(f"{instance} joins {len(wires)} nets to the {len(names)} ports of {subcircuit}")
        for port, net in zip(names, wires):
            nets.setdefault(net, []).append((instance, port))
    return nets


def terminals(nets, placements):
    """{net: [Terminal]} for the placed parts' pins of each net, in the netlist's order."""
    placed = {placement.name: placement for placement in placements}
    found = {}
    for net, joined in nets.items():
        for instance, port in joined:
            if instance not in placed:
                raise ValueError(f"the net {net} reaches {instance}, which is not placed")
            pins = [pin for pin in placed[instance].pins() if pin.net == port]
            if not pins:
                raise ValueError(f"{instance} has no pin {port} for the net {net}")
            for pin in pins:
                found.setdefault(net, []).append(Terminal(instance, port, pin.layer, pin.box.to_itype(DBU)))
    return found
