import math
import re

VALUE = re.compile(r"(?m)^\s*(\w+(?:\([\w.#]+\))?)\s+=\s+(\S+)")


class SpiceError(RuntimeError):
    pass


def values(log, names=None):
    """The values that a log prints as `name = value`, by lower-case name, a name being a word or a vector such as
    v(a).

    Without names every printed value must be a number. With names only those are read, and each must be printed as
    a finite number.
    """
    found, garbled = {}, []
    for name, text in VALUE.findall(log):
        try:
            found[name.lower()] = float(text)
        except ValueError:
            garbled.append((name, text))
    if names is None:
        if garbled:
            name, text = garbled[0]
            raise SpiceError(f"ngspice printed {name} = {text}, not a number")
        return found
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def figures(log, names):
    """The named figures of a bench's log, each a finite number, in a log whose every printed value is a number."""
    values(log)
    return values(log, names)
