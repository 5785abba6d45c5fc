from .cells import pair, write_layout
from .draw import Part, Pin
from .mos import mos
from .resistor import resistor
from .ring import ring

__all__ = ["Part", "Pin", "mos", "pair", "resistor", "ring", "write_layout"]
