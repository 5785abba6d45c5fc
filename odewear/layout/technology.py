import functools
import os
import re
from pathlib import Path

DEFAULT_KIT = "sky130A"


class KitError(RuntimeError):
    pass


def kit_root(kit=DEFAULT_KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it names the folder that holds the kit, for example sky130A")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"no kit {kit} under PDK_ROOT ({root})")
    return path


@functools.cache
def _layers(path):
    text = path.read_text()
    found = {name: (int(layer), int(datatype))
             for name, layer, datatype in re.findall(r"<name>\s*(\S+)\s+-\s+(\d+)/(\d+)\s*</name>", text)}
    if not found:
        raise KitError(f"{path} names no layers")
    return found


def layers(kit=DEFAULT_KIT):
    """{name.purpose: (layer, datatype)}, from the kit's KLayout layer properties."""
    path = kit_root(kit) / "libs.tech" / "klayout" / "tech" / f"{kit}.lyp"
    if not path.is_file():
        raise KitError(f"the kit {kit} has no KLayout layer table {kit}.lyp under libs.tech/klayout/tech")
    return _layers(path)


def layer(kit, name):
    table = layers(kit)
    if name not in table:
        raise KitError(f"the kit {kit} has no layer {name}")
    return table[name]
