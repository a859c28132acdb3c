import argparse
import sys

from kotsa import design


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kotsa")
    commands = parser.add_subparsers(dest="command", required=True)
    netlist = commands.add_parser("netlist", help="render a schematic netlist from a design point")
    netlist.add_argument("design")
    netlist.add_argument("output")
    layout = commands.add_parser("layout", help="draw a cell's layout from a design point")
    layout.add_argument("design")
    layout.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "netlist":
            from kotsa import netlist as module
            module.write(arguments.design, arguments.output)
        elif arguments.command == "layout":
            from kotsa.layout import cells
            cells.write(arguments.design, arguments.output)
    except design.DesignError as error:
        print(f"kotsa: {error}", file=sys.stderr)
        return 1
    return 0
