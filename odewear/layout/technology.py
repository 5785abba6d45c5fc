import functools
import re

from ..kit import KitError, kit_root

DEFAULT_KIT = "sky130A"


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
