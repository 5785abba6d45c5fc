from .currents import Currents
from .trips import Trips


class Rows(Trips, Currents):
    """The block's hand equations for many rows at once, a row being one sizing at one corner, plain or with the
    resistor's temperature coefficient restored, with its own mismatch shifts.

    These are the equations of equations.Block, solved by vectorised Newton and bracketing steps in place of its
    nested scalar root finding. Every array has the rows on its first axis.
    """
