import argparse
import sys

# Commands whose modules parse their own arguments, each with its module and the run that its main is given. They
# follow the commands of cli's own parser in the order of the flow. A module is imported only when its command runs,
# so that odewear --help stays quick.
OWN = {
    "timing": ("odewear.runs.timing", None,
               "print the timing and charge figures at every corner, with --compare beside their bench points"),
    "search": ("odewear.search.least_area", None, "run the least-area search of the sizing on the hand equations"),
    "choose": ("odewear.search.choose", None,
               "run the search's best candidates in ngspice and write the chosen sizing and its netlist"),
    "proof": ("odewear.runs.proof", None,
              "compare the equations' trips with ngspice's on five sizings, or draw four of them (proof draw)"),
    "mc": ("odewear.runs.mc", None, "run fixed-seed mismatch samples of the trip bench on the schematic"),
    "bench": ("odewear.runs.bench", None,
              "compare the equations with ngspice's windowed trip sweep in batch sessions, or time one operating "
              "point (bench op)"),
    "study": ("odewear.runs.study", None,
              "run the threshold study of the candidate topologies, or the chosen block's hand estimate (--hand)"),
    "slope": ("odewear.runs.trip", "slope", "run the trip bench at half the sweep slope"),
    "restored": ("odewear.runs.trip", "restored",
                 "run the trip bench with the resistor's temperature coefficient restored"),
    "dips": ("odewear.runs.dips", None,
             "run the dip bench's cases at four corners and hold each to the ramp rows of its return"),
    "figures": ("odewear.runs.figures", None, "check the project's own figures and the rails on signoff's runs"),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv and argv[0] in OWN:
        import importlib

        module, run, _ = OWN[argv[0]]
        command = importlib.import_module(module).main
        return command(argv[1:]) if run is None else command(run, argv[1:])
    parser = parser_of_commands()
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "netlist":
            from .netlist import write_netlist
            write_netlist(arguments.sizing, arguments.output)
        elif arguments.command == "layout":
            from .layout.cells import write_layout
            area = write_layout(arguments.sizing, arguments.output)
            print(f"{arguments.output}: area {area:.2f} um2")
        elif arguments.command == "corners":
            print_corners(arguments.limits)
        elif arguments.command == "tables":
            build_tables(arguments)
        elif arguments.command == "predict":
            return predict_figures(arguments)
        elif arguments.command == "area":
            return print_area(arguments)
        elif arguments.command == "parts":
            return write_parts(arguments)
        elif arguments.command == "route":
            return route_cells(arguments)
        elif arguments.command == "check-rings":
            from .layout.check import report_rings
            if not report_rings(arguments.layouts, arguments.kit):
                return 1
    except (FileNotFoundError, ValueError, RuntimeError) as error:
        print(f"odewear: {error}", file=sys.stderr)
        return 1
    return 0


def write_parts(arguments):
    if not (arguments.schematics or arguments.layouts):
        print("odewear parts: give --schematics, --layouts or both", file=sys.stderr)
        return 1
    if arguments.schematics:
        from .netlist import write_part_netlists
        for path in write_part_netlists(arguments.sizing, arguments.schematics):
            print(path)
    if arguments.layouts:
        from .layout.parts import write_part_layouts
        for name, area in write_part_layouts(arguments.sizing, arguments.layouts).items():
            print(f"{arguments.layouts}/{name}.gds: area {area:.2f} um2")
    return 0


def route_cells(arguments):
    if not (arguments.layouts or arguments.benchmark):
        print("odewear route: give --layouts, --benchmark or both", file=sys.stderr)
        return 1
    if arguments.layouts:
        from .layout.router.cells import write_router_cells
        for name in write_router_cells(arguments.layouts, arguments.schematics):
            print(f"{arguments.layouts}/{name}.gds")
    if arguments.benchmark:
        from .layout.router import benchmark
        benchmark()
    return 0


def parser_of_commands():
    parser = argparse.ArgumentParser(prog="odewear", description="sizing, layout and runs of the block on SKY130",
                                     epilog="every command takes --help of its own")
    commands = parser.add_subparsers(dest="command", required=True, metavar="command")

    def command(name, line):
        return commands.add_parser(name, help=line, description=line)

    corners = command("corners", "print the corners and their model sections as signoff composes them")
    corners.add_argument("--limits", default="signoff/por.limits.toml")

    tables = command("tables", "sweep the unit devices at every corner into device tables")
    tables.add_argument("-o", "--output", default="build/lut")
    tables.add_argument("--limits", default="signoff/por.limits.toml")
    tables.add_argument("--units", default="sizing/units.toml")
    tables.add_argument("--workers", type=int, default=2)
    tables.add_argument("--corner", action="append", help="only this corner (repeatable)")

    netlist = command("netlist", "write a cell's schematic from its sizing")
    netlist.add_argument("sizing")
    netlist.add_argument("-o", "--output", required=True)

    layout = command("layout", "draw a cell's layout from its sizing")
    layout.add_argument("sizing")
    layout.add_argument("-o", "--output", required=True)

    drawn = command("parts", "write the schematic and the layout of every transistor group of a por sizing")
    drawn.add_argument("sizing")
    drawn.add_argument("--schematics", help="folder for the parts' schematics")
    drawn.add_argument("--layouts", help="folder for the parts' GDS files")

    routed = command("route", "write the router's test cells, or time the router on them and on a por-sized case")
    routed.add_argument("--layouts", help="folder for the test cells' GDS files")
    routed.add_argument("--schematics", default="cells", help="folder for the test cells' schematics")
    routed.add_argument("--benchmark", action="store_true", help="print the router's time and wire length")

    rings = command("check-rings", "confirm that every pair and ladder sits in a closed guard ring")
    rings.add_argument("layouts", nargs="+",
                       help="GDS files, or folders in which every GDS file that holds a pair or a ladder is checked")
    rings.add_argument("--kit", default="sky130A")

    predict = command("predict", "print a sizing's figures at every corner from the hand equations")
    predict.add_argument("sizing")
    predict.add_argument("--tables", default="build/lut")
    predict.add_argument("--limits", default="signoff/por.limits.toml")
    predict.add_argument("--corner", action="append", help="only this corner (repeatable)")
    predict.add_argument("--workers", type=int, default=2, help="processes a corner at a time, with --scalar")
    predict.add_argument("--scalar", action="store_true",
                         help="solve the equations corner by corner with scalar root finding, as before the fast ones")
    predict.add_argument("--toml", action="store_true", help="print the figures as TOML at full precision")
    predict.add_argument("--simulate", action="store_true",
                         help="also sweep the block in ngspice at each corner and print both")
    predict.add_argument("--folder", default="build/predict", help="where the ngspice runs of --simulate go")

    area = command("area", "print a sizing's area from the footprints of its groups' drawn units")
    area.add_argument("sizing")
    area.add_argument("--units", default="sizing/units.toml")

    # listed for the help only, since main hands these to their modules before parsing
    for name, (_, _, line) in OWN.items():
        commands.add_parser(name, help=line, add_help=False)
    return parser


def print_corners(limits):
    from .kit import Kit, read_corners

    kit = Kit()
    rows = [("corner", "process", "temp", "vdd", "res", "cap", "models")]
    for corner in read_corners(limits):
        passives = [path.stem for path in kit.model_files(corner) if "res_" in path.stem or "cap_" in path.stem]
        rows.append((corner.name, corner.process, f"{corner.temp:g}", f"{corner.vdd:g}", corner.res, corner.cap,
                     f"{corner.section()}: {' '.join(passives)}"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]) - 1)]
    for row in rows:
        print("  ".join(value.ljust(width) for value, width in zip(row, widths)) + "  " + row[-1])


def predict_figures(arguments):
    from .model import equations, fast

    if arguments.scalar:
        predictions = equations.predict(arguments.sizing, arguments.tables, arguments.limits, arguments.corner,
                                        workers=arguments.workers)
        text = equations.report(predictions)
    else:
        import time

        started = time.process_time()
        engine = fast.Engine(arguments.tables, arguments.limits)
        loaded = time.process_time()
        predictions = fast.predict(arguments.sizing, corners=arguments.corner, engine=engine)
        text = fast.report(predictions)
        print(f"equations: {time.process_time() - loaded:.2f} s of processor time for {len(predictions)} corners, after "
              f"{loaded - started:.2f} s loading the tables", file=sys.stderr)
    if arguments.toml:
        command = " ".join(["odewear predict", arguments.sizing] + (["--scalar"] if arguments.scalar else []) + ["--toml"])
        text = fast.case_text(predictions, command).rstrip()
    print(text, flush=True)
    if not arguments.simulate:
        return 0
    from .runs.reference import comparison, simulate

    text, _, failed = comparison(predictions, simulate(arguments.sizing, predictions, arguments.folder, arguments.limits,
                                                       arguments.workers))
    print(text)
    return 1 if failed else 0


def print_area(arguments):
    from .layout.footprint import FootprintError, footprint_table
    from .model.area import area, report
    from .model.ladder import EquationError
    from .sizing import SizingError, read_sizing

    try:
        found = area(read_sizing(arguments.sizing), footprint_table(arguments.units))
    except (EquationError, FootprintError, SizingError) as error:
        print(f"odewear area: {error}", file=sys.stderr)
        return 1
    print(report(found))
    return 0


def build_tables(arguments):
    import time

    from tqdm import tqdm

    from .kit import read_corners
    from .tables import build, fet_requests, read_units, resistor_requests, LENGTHS

    count = len(arguments.corner) if arguments.corner else len(read_corners(arguments.limits))
    total = count * (len(fet_requests(read_units(arguments.units), LENGTHS)) + len(resistor_requests()))
    start = time.monotonic()
    with tqdm(total=total, unit="sweep", desc="tables") as bar:
        written = build(arguments.output, arguments.limits, arguments.units, corners=arguments.corner,
                        workers=arguments.workers, progress=lambda: bar.update())
    print(f"{len(written)} tables in {arguments.output}, {time.monotonic() - start:.0f} s on {arguments.workers} workers")


if __name__ == "__main__":
    sys.exit(main())
