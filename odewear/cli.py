import argparse
import sys

# commands with parsers of their own
OWN = {"search": "odewear.design.search", "choose": "odewear.design.choose"}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv and argv[0] in OWN:
        import importlib

        return importlib.import_module(OWN[argv[0]]).main(argv[1:])
    parser = argparse.ArgumentParser(prog="odewear", epilog="odewear search and odewear choose take --help of their own")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write a cell's schematic from its sizing")
    netlist.add_argument("sizing")
    netlist.add_argument("-o", "--output", required=True)

    layout = commands.add_parser("layout", help="draw a cell's layout from its sizing")
    layout.add_argument("sizing")
    layout.add_argument("-o", "--output", required=True)

    corners = commands.add_parser("corners", help="print the corners and their model sections as signoff composes them")
    corners.add_argument("--limits", default="signoff/por.limits.toml")

    tables = commands.add_parser("tables", help="sweep the unit devices at every corner into device tables")
    tables.add_argument("-o", "--output", default="build/lut")
    tables.add_argument("--limits", default="signoff/por.limits.toml")
    tables.add_argument("--units", default="sizing/units.toml")
    tables.add_argument("--workers", type=int, default=2)
    tables.add_argument("--corner", action="append", help="only this corner (repeatable)")

    predict = commands.add_parser("predict", help="print a sizing's figures at every corner from the hand equations")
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

    size = commands.add_parser("size", help="pick the ladder's unit counts from the hand equations and print the sizing")
    size.add_argument("sizing")
    size.add_argument("--tables", default="build/lut")
    size.add_argument("--limits", default="signoff/por.limits.toml")
    size.add_argument("--target", type=float, default=2.70, help="falling trip at tt_27, V")
    size.add_argument("--most", type=int, default=100, help="most ladder units")
    size.add_argument("--workers", type=int, default=2)

    rings = commands.add_parser("check-rings", help="confirm that every pair and ladder sits in a closed guard ring")
    rings.add_argument("layouts", nargs="+",
                       help="GDS files, or folders in which every GDS file that holds a pair or a ladder is checked")
    rings.add_argument("--kit", default="sky130A")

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
        elif arguments.command == "size":
            return size_ladder(arguments)
        elif arguments.command == "check-rings":
            from .layout.check import report_rings
            if not report_rings(arguments.layouts, arguments.kit):
                return 1
    except (FileNotFoundError, ValueError, RuntimeError) as error:
        print(f"odewear: {error}", file=sys.stderr)
        return 1
    return 0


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
    from .design import equations, fast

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
    from .design.reference import comparison, simulate

    text, _, failed = comparison(predictions, simulate(arguments.sizing, predictions, arguments.folder, arguments.limits,
                                                       arguments.workers))
    print(text)
    return 1 if failed else 0


def size_ladder(arguments):
    from .design.size import size, summary, written

    def say(text):
        print(text, file=sys.stderr, flush=True)

    chosen, choices = size(arguments.sizing, arguments.tables, arguments.limits, arguments.target, arguments.most,
                           arguments.workers, say)
    if chosen is None:
        say(f"no ladder of the {len(choices)} candidates passes every corner")
        return 1
    say(summary(chosen))
    print(written(arguments.sizing, chosen.counts), end="")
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
