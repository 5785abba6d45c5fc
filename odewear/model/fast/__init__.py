from .comparisons import engine_of, equation_trips, largest
from .currents import Currents, held
from .devices import DeviceRows, Row
from .engine import Engine, closed_form
from .figures import Figures, evaluate
from .reports import case_text, predict, report, trip_shift
from .rows import Rows
from .sigma import trip_sigmas
from .solvers import balance, bisect, channel_profile, newton, root
from .timing import row_sizing, timing_figures
from .trips import Cell, Taps, Trips
