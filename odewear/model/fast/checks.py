import numpy as np

from ...sizing import read_sizing
from ..ladder import EquationError
from ..timing import check_sizing
from .engine import Engine
from .figures import evaluate


def predict(sizing_path, tables="build/lut", limits="signoff/por.limits.toml", benches="benches", corners=None,
            engine=None):
    """The figures at every corner of the corner list, from the fast equations, as arrays in the corners' order."""
    sizing = read_sizing(sizing_path)
    check_sizing(sizing)
    engine = engine or Engine(tables, limits, benches=benches)
    names = list(engine.corners) if corners is None else list(corners)
    unknown = [name for name in names if name not in engine.corners]
    if unknown:
        raise EquationError(f"no corner {', '.join(unknown)} in {limits}")
    missing = [name for name in names if name not in engine.tables.corners]
    if missing:
        raise EquationError(f"no device table for corner {', '.join(missing)} in {tables}: run make tables")
    found = evaluate(engine, [sizing], names, sigma=False, hold=False)[0]
    failed = [f"{name}: {figures.failures[0]}" for name, figures in found.items() if figures.failures]
    if failed:
        raise EquationError(f"the equations failed at {'; '.join(failed)}")
    keys = next(iter(found.values())).timing
    return {"corner": names, **{key: np.array([found[name].timing[key] for name in names]) for key in keys}}
