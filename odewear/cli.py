import argparse
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="odewear")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write a cell's schematic from its sizing")
    netlist.add_argument("sizing")
    netlist.add_argument("-o", "--output", required=True)

    layout = commands.add_parser("layout", help="draw a cell's layout from its sizing")
    layout.add_argument("sizing")
    layout.add_argument("-o", "--output", required=True)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "netlist":
            from .netlist import write_netlist
            write_netlist(arguments.sizing, arguments.output)
        elif arguments.command == "layout":
            from .layout.cells import write_layout
            area = write_layout(arguments.sizing, arguments.output)
            print(f"{arguments.output}: area {area:.2f} um2")
    except (FileNotFoundError, ValueError, RuntimeError) as error:
        print(f"odewear: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
