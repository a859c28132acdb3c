import argparse
import sys

from kotsa import design
from kotsa.spice import SimulationError
from kotsa.devices import FOLDER, DeviceError
from kotsa.equations import EquationError
from kotsa.sleep import SleepError
from kotsa.specification import CONFIGURATION, SpecificationError
from kotsa.table_check import CheckError
from kotsa.tables import TableError
from kotsa.topology import TOPOLOGY


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kotsa")
    commands = parser.add_subparsers(dest="command", required=True)
    netlist = commands.add_parser("netlist", help="render a schematic netlist from a design point")
    netlist.add_argument("design")
    netlist.add_argument("output")
    netlist.add_argument("--cell", help="the cell of a block's design point")
    layout = commands.add_parser("layout", help="draw a cell's layout from a design point")
    layout.add_argument("design")
    layout.add_argument("output")
    layout.add_argument("--cell", help="the cell of a block's design point")
    tables = commands.add_parser("tables", help="sweep the device families of design/devices.yaml at every corner")
    tables.add_argument("output")
    tables.add_argument("--jobs", type=int, help="ngspice runs at once; default, the usable cores")
    check = commands.add_parser("check-tables", help="compare the device tables with direct ngspice runs")
    check.add_argument("--jobs", type=int, help="ngspice runs at once; default, the usable cores")
    commands.add_parser("check-noise", help="compare the jitter bench's noise sources with the discriminator's .noise integral")
    plots = commands.add_parser("doc-tables", help="write doc/device_tables.md and its plots from the tables")
    plots.add_argument("output")
    size = commands.add_parser("size", help="search the sizes of design/topology.yaml and write the design point")
    size.add_argument("output")
    size.add_argument("--trials", type=int, help="trials of the search; default, the fixed count of kotsa.size")
    size.add_argument("--refine", type=int, help="evaluations of the refinement; default, the fixed count of kotsa.size")
    size.add_argument("--configuration", default=str(CONFIGURATION), help="the sign-off configuration with its rows")
    size.add_argument("--topology", default=str(TOPOLOGY), help="the block's devices, nets and sizes")
    size.add_argument("--tables", default=str(FOLDER), help="the folder that make tables wrote")
    commands.add_parser("check-sleep", help="hold the current into ibias and the block's pins in sleep at tt below 100 nA")
    forecast = commands.add_parser("predict", help="predict every row of a design point at every corner")
    forecast.add_argument("design")
    forecast.add_argument("--configuration", default=str(CONFIGURATION), help="the sign-off configuration with its rows")
    forecast.add_argument("--tables", default=str(FOLDER), help="the folder that make tables wrote")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "netlist":
            from kotsa import netlist as module
            module.write(arguments.design, arguments.output, arguments.cell)
        elif arguments.command == "layout":
            from kotsa.layout import cells
            cells.write(arguments.design, arguments.output, arguments.cell)
        elif arguments.command == "tables":
            from kotsa import tables as module
            summary = module.build(arguments.output, jobs=arguments.jobs)
            print(f"tables: {summary['corners']} corners in {summary['wall_s']:.0f} s, "
                  f"ngspice CPU {summary['cpu_s']:.0f} s")
        elif arguments.command == "doc-tables":
            from kotsa import table_plots
            for path in table_plots.write(arguments.output):
                print(path)
        elif arguments.command == "size":
            from kotsa import devices, size as module
            module.run(devices.Tables(arguments.tables), arguments.output, arguments.trials or module.TRIALS,
                       configuration=arguments.configuration, topology_path=arguments.topology,
                       refinement=module.REFINE if arguments.refine is None else arguments.refine)
        elif arguments.command == "predict":
            from kotsa import devices, predict
            print(predict.table(predict.run(arguments.design, devices.Tables(arguments.tables), arguments.configuration)))
        elif arguments.command == "check-sleep":
            from kotsa import sleep
            text, passed = sleep.run()
            print(text)
            return 0 if passed else 1
        elif arguments.command == "check-tables":
            from kotsa import table_check
            text, passed = table_check.report(*table_check.run(jobs=arguments.jobs))
            print(text)
            return 0 if passed else 1
        elif arguments.command == "check-noise":
            from kotsa import noise
            text, passed = noise.report(noise.run())
            print(text)
            return 0 if passed else 1
    except (design.DesignError, TableError, SimulationError, DeviceError, CheckError, SpecificationError,
            EquationError, SleepError) as error:
        print(f"kotsa: {error}", file=sys.stderr)
        return 1
    return 0
