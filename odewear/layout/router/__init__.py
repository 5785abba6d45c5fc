from .grid import METALS, PITCH, VIAS, Grid
from .maze import Route, Router, Routing, RoutingError, route
from .nets import Placement, Terminal, connections, subcircuits, terminals
from .cells import write_router_cells
from .bench import benchmark
