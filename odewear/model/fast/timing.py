import numpy as np

from ..timing import check_sizing, figures_of, unit_gates
from .devices import Row
from .rows import Rows


def timing_figures(engine, sizings, chosen, found, note):
    """The slow node's delay, the detection on a brown-out, the hold gate's peak on the glitch's return edge and the
    hold on the 10 us ramp, from the timing equations, for each sizing at each corner."""
    keys = [(number, corner.name) for number in range(len(sizings)) for corner in chosen]
    rows = [Row(sizings[number], engine.corners[name]) for number, name in keys]
    for row in rows:
        check_sizing(row.sizing)
    solved = Rows(engine, rows)
    sizing = row_sizing([row.sizing for row in rows])
    oxides = {kind: np.array([engine.oxide(row.corner, row.sizing[kind]["model"]) for row in rows]) for kind in ("nfet", "pfet")}
    gates = unit_gates(engine.tables, engine.kit, [(row.corner, row.sizing) for row in rows])
    figures = figures_of(solved, sizing, oxides, solved.threshold("msp"), solved.threshold("mo2n"), engine.stimuli(),
                         gates)
    note(solved, keys, "timing")
    for row, (number, name) in enumerate(keys):
        found[number][name].timing = {key: float(value[row]) for key, value in figures.items()}


def row_sizing(sizings):
    """One sizing whose numbers are arrays with one value a row, for equations written over arrays."""
    merged = {}
    for section, entry in sizings[0].items():
        if not isinstance(entry, dict):
            merged[section] = entry
            continue
        merged[section] = {}
        for key, value in entry.items():
            values = [sizing[section][key] for sizing in sizings]
            numeric = all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in values)
            merged[section][key] = np.array(values, float) if numeric else value
    return merged
