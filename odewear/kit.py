import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "low", "high")
LIBRARY = "libs.tech/combined/sky130.lib.spice"
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")
RESISTOR = "sky130_fd_pr__res_xhigh_po"


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "typ"
    cap: str = "typ"

    def section(self, mismatch=False):
        return self.process + ("_mm" if mismatch else "")

    def passives(self):
        """Pairs of (nominal, corner) words in the kit's file names, empty at typical passives."""
        if self.res == "typ":
            return []
        return [("res_nom", f"res_{self.res}"), ("cap_nom", f"cap_{self.cap}"),
                ("res_typical__cap_typical", f"res_{self.res}__cap_{self.cap}")]

    def __str__(self):
        return f"{self.name} ({self.process}, {self.temp:g} C, {self.vdd:g} V, res {self.res}, cap {self.cap})"


def read_corners(path="signoff/por.limits.toml"):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"no corner list: {path} is missing")
    try:
        with path.open("rb") as file:
            entries = tomllib.load(file).get("corner")
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path} cannot be read: {error}") from None
    if not entries or not isinstance(entries, list):
        raise KitError(f"{path} has no [[corner]] entries")

    corners = []
    for number, entry in enumerate(entries, 1):
        corners.append(corner_from(entry, f"{path}, corner {number}"))
    names = [corner.name for corner in corners]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise KitError(f"{path} names corner {', '.join(repeated)} more than once")
    return corners


def corner_from(entry, where):
    for key in ("name", "process", "temp", "vdd"):
        if key not in entry:
            raise KitError(f"{where} has no {key}")
    name = entry["name"]
    if not isinstance(name, str) or not re.fullmatch(r"\w[\w.+-]*", name):
        raise KitError(f"{where}: {name!r} is not a corner name")
    if entry["process"] not in PROCESSES:
        raise KitError(f"{where} ({name}): process {entry['process']!r} is not one of {', '.join(PROCESSES)}")
    for key in ("temp", "vdd"):
        if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)):
            raise KitError(f"{where} ({name}): {key} {entry[key]!r} is not a number")
    res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
    for key, value in (("res", res), ("cap", cap)):
        if value not in PASSIVES:
            raise KitError(f"{where} ({name}): {key} {value!r} is not one of {', '.join(PASSIVES)}")
    if (res == "typ") != (cap == "typ"):
        raise KitError(f"{where} ({name}): the kit moves res and cap together, so both are typ or neither is")
    unknown = set(entry) - {"name", "process", "temp", "vdd", "res", "cap"}
    if unknown:
        raise KitError(f"{where} ({name}): unknown key {', '.join(sorted(unknown))}")
    return Corner(name, entry["process"], float(entry["temp"]), float(entry["vdd"]), res, cap)


def cards(path):
    """The lines of a SPICE file with continuation lines joined and comments dropped."""
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.rstrip())
    return joined


def read_sections(path):
    sections, name = {}, None
    for line in cards(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            if name is not None:
                raise KitError(f"{path}: section {words[1]} starts inside section {name}")
            name = words[1]
            sections[name] = []
        elif keyword == ".endl":
            name = None
        elif name is not None:
            sections[name].append(line)
    return sections


def kit_root(name=None, root=None):
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: it names the folder that holds the kit")
    name = name or os.environ.get("PDK") or "sky130A"
    folder = Path(root) / name
    if not folder.is_dir():
        raise KitError(f"no kit {name} under $PDK_ROOT ({root})")
    return folder


class Kit:
    def __init__(self, name=None, root=None):
        self.folder = kit_root(name, root)
        self.name = self.folder.name
        self.library = self.folder / LIBRARY
        if not self.library.is_file():
            raise KitError(f"kit {self.name} has no model library {LIBRARY}")
        self._sections = {}

    def section(self, name, library=None):
        """The cards of one section, with whole paths and the sections it calls written out."""
        library = library or self.library
        if library not in self._sections:
            if not library.is_file():
                raise KitError(f"model library {library} of kit {self.name} is missing")
            self._sections[library] = read_sections(library)
        sections = self._sections[library]
        if name not in sections:
            raise KitError(f"{library.name} of kit {self.name} has no section {name}")

        lines = []
        for line in sections[name]:
            words = [word.strip("\"'") for word in line.split()]
            keyword = words[0].lower()
            if keyword == ".lib":
                lines += self.section(words[2], library.parent / words[1])
            elif keyword == ".include":
                lines.append(f".include {library.parent / words[1]}")
            elif keyword.startswith("."):
                lines.append(line)
        return lines

    def models(self, corner, mismatch=False):
        section = corner.section(mismatch)
        lines = self.section(section)
        for nominal, chosen in corner.passives():
            replaced = [re.sub(rf"^(\.include .*/[^/]*){nominal}([^/]*)$", rf"\g<1>{chosen}\g<2>", line) for line in lines]
            if replaced == lines:
                raise KitError(f"section {section} of kit {self.name} names no {nominal} file, so corner {corner.name} "
                               f"cannot take {chosen}")
            lines = replaced

        for line in lines:
            if line.lower().startswith(".include "):
                path = Path(line.split(maxsplit=1)[1])
                if not path.is_file():
                    raise KitError(f"model file {path.relative_to(self.folder) if path.is_relative_to(self.folder) else path} "
                                   f"of kit {self.name}, section {section}, is missing")
        return lines

    def header(self, corner, seed=None, mismatch=None):
        """Models, seed, temperature and vdd, as signoff writes them. A seed draws mismatch unless told otherwise."""
        mismatch = seed is not None if mismatch is None else mismatch
        lines = self.models(corner, mismatch)
        lines += [f".option seed={seed or 1}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
        return "\n".join(lines) + "\n"

    def model_files(self, corner, mismatch=False):
        return [Path(line.split(maxsplit=1)[1]) for line in self.models(corner, mismatch) if line.lower().startswith(".include ")]

    def resistor_temperature(self, model=RESISTOR):
        """Expressions of tc1, tc2 and tnom of the body and the heads of a poly resistor, as its model file writes them."""
        for path in self.model_files(Corner("tt_27", "tt", 27.0, 3.3)):
            text = cards(path)
            starts = [number for number, line in enumerate(text) if re.match(rf"\.subckt\s+{model}\s", line, re.I)]
            if starts:
                break
        else:
            raise KitError(f"kit {self.name} defines no subcircuit {model}")

        body = []
        for line in text[starts[0] + 1:]:
            if line.lower().startswith(".ends"):
                break
            body.append(line)
        instances = {words[0].lower(): words[3] for words in map(str.split, body) if words[0].lower().startswith("r")}
        models = {}
        for line in body:
            found = re.match(r"\.model\s+(\S+)\s+r\s+(.*)", line, re.I)
            if found:
                models[found[1]] = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", found[2]))

        parts = {"body": [name for name in instances if name == "rbody"],
                 "head": [name for name in instances if name.startswith("rend")]}
        coefficients = {}
        for part, names in parts.items():
            if not names:
                raise KitError(f"{model} in {path.name} has no {part} resistor")
            chosen = {instances[name] for name in names}
            if len(chosen) != 1 or next(iter(chosen)) not in models:
                raise KitError(f"{model} in {path.name}: the {part} resistors name models {sorted(chosen)}, not one known model")
            card = models[next(iter(chosen))]
            missing = {"tc1", "tc2", "tnom"} - set(card)
            if missing:
                raise KitError(f"{model} in {path.name}: model {next(iter(chosen))} has no {', '.join(sorted(missing))}")
            coefficients[part] = {key: card[key].strip("{}") for key in ("tc1", "tc2", "tnom")}
        coefficients["file"] = path
        return coefficients


def temperature_factor(temp, tc1, tc2, tnom):
    """1 + tc1 dT + tc2 dT^2 of a resistor, dT from the model's tnom."""
    rise = temp - tnom
    return 1 + tc1 * rise + tc2 * rise ** 2


def spiceinit(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    return folder
