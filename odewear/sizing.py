import json
import tomllib
from pathlib import Path

SIZING = {
    "nfet": {"model": "name", "width": "size"},
    "pfet": {"model": "name", "width": "size"},
    "resistor": {"model": "name", "width": "size", "length": "size"},
    "ladder": {"bottom": "count", "offset": "count", "group": "count", "top": "count"},
    "switch": {"length": "size", "units": "count"},
    "ncell": {"length": "size", "units": "count", "ratio": "count", "degeneration": "count", "common": "count"},
    "pcell": {"length": "size", "units": "count", "ratio": "count", "degeneration": "count", "common": "count"},
    "mirror": {"length": "size", "units": "count"},
    "gain": {"length": "size"},
    "logic": {"length": "size"},
    "filter": {"length": "size", "nfets": "count", "pfets": "count"},
    "output": {"length": "size", "nfets": "count", "pfets": "count", "hold_pfets": "count", "pullup": "units"},
    "supply": {"resistors": "units", "tap": "count", "length": "size", "kill_length": "size"},
}
# parts that some versions of the template draw, and their count when a sizing leaves them out
OPTIONAL = {("output", "pullup"): 0, ("mirror", "units"): 1, ("supply", "resistors"): 0, ("supply", "tap"): 1,
            ("supply", "length"): 2.0, ("supply", "kill_length"): 0.5}


class SizingError(RuntimeError):
    pass


def read_sizing(path, cell="por"):
    """The unit counts and lengths of a sizing file of the cell, or of any cell when cell is None. A sizing of the por
    cell is checked against what the equations read."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no sizing file {path}")
    try:
        with path.open("rb") as file:
            sizing = tomllib.load(file)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path} cannot be read: {error}") from None
    if not isinstance(sizing.get("cell"), str) or not sizing["cell"]:
        raise SizingError(f"{path} names no cell")
    if cell is not None and sizing["cell"] != cell:
        raise SizingError(f"{path} sizes the cell {sizing['cell']}, not {cell}")
    if sizing["cell"] != "por":
        return sizing

    for section, keys in SIZING.items():
        if section not in sizing and all((section, key) in OPTIONAL for key in keys):
            sizing[section] = {}
        entry = sizing.get(section)
        if not isinstance(entry, dict):
            raise SizingError(f"{path} has no [{section}]")
        for key, kind in keys.items():
            if key not in entry and (section, key) in OPTIONAL:
                entry[key] = OPTIONAL[section, key]
            if key not in entry:
                raise SizingError(f"{path}: [{section}] has no {key}")
            value = entry[key]
            if kind == "name" and not (isinstance(value, str) and value):
                raise SizingError(f"{path}: [{section}] {key} = {value!r} is not a model name")
            if kind in ("count", "units") and (isinstance(value, bool) or not isinstance(value, int)
                                               or value < (1 if kind == "count" else 0)):
                raise SizingError(f"{path}: [{section}] {key} = {value!r} is not a whole number of units")
            if kind == "size" and (isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0):
                raise SizingError(f"{path}: [{section}] {key} = {value!r} is not a positive size")
    if sizing["supply"]["resistors"] and sizing["supply"]["tap"] >= sizing["ladder"]["top"]:
        raise SizingError(f"{path}: [supply] tap = {sizing['supply']['tap']} does not lie inside the ladder's top "
                          f"{sizing['ladder']['top']} units")
    return sizing


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    raise SizingError(f"{value!r} cannot be written to a sizing file")


def sizing_text(sizing):
    lines = [f"{key} = {toml_value(value)}" for key, value in sizing.items() if not isinstance(value, dict)]
    for section, entries in sizing.items():
        if isinstance(entries, dict):
            lines += ["", f"[{section}]", *(f"{key} = {toml_value(value)}" for key, value in entries.items())]
    return "\n".join(lines) + "\n"
