import argparse
import importlib
import sys
import traceback
from pathlib import Path


def run_check_layout(arguments):
    from gonsa.layout.check import check_layout

    try:
        report = check_layout(arguments.gds, arguments.cell, arguments.netlist)
    except Exception:
        # a crash is a failed check, so the verdict line still ends the output
        traceback.print_exc()
        print("check-layout: FAIL")
        return 2
    for line in report.lines():
        print(line)
    return 0 if report.passed else 1


def add_check_layout(commands):
    command = commands.add_parser(
        "check-layout",
        help="check the common-centroid arrays of a GDS: the input pair's test cell, or every group of the csa",
    )
    command.add_argument("gds", type=Path, help="GDS file")
    command.add_argument("--cell", default="input_pair", help="top cell (default input_pair)")
    command.add_argument("--netlist", type=Path,
                         help="schematic netlist of a cell other than input_pair (default build/schematic/CELL.spice)")
    command.set_defaults(handler=run_check_layout)


STAGES = {
    "tables": ("gonsa.tables.build", "build the gm/ID and noise tables of the kit's devices at every corner"),
    "pelgrom": ("gonsa.pelgrom", "measure Pelgrom coefficients from the kit's mismatch models"),
    "lookup": ("gonsa.tables.lookup", "read a column or a width from the tables"),
    "layout": ("gonsa.layout.draw", "draw the device cells with Magic and place the array with KLayout"),
    "schematic": ("gonsa.schematic", "write the xschem schematic of a cell and netlist it"),
    "passives": ("gonsa.passives.measure", "measure the kit's resistors and MIM capacitor at every corner"),
    "size": ("gonsa.csa.report", "size the csa and predict its figures at every corner"),
    "benches": ("gonsa.csa.benches", "write the csa's benches as xschem schematics and netlist them"),
    "post": ("gonsa.csa.post", "print a bench's figures from the raw files of its run"),
    "compare": ("gonsa.csa.compare", "hold the csa's predicted figures to ngspice at every corner"),
}


def build_parser():
    parser = argparse.ArgumentParser(prog="gonsa")
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")
    add_check_layout(commands)
    for name, (_, summary) in STAGES.items():
        commands.add_parser(name, help=summary)
    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)

    # stages parse their own options
    if argv and argv[0] in STAGES:
        module = importlib.import_module(STAGES[argv[0]][0])
        return module.main(argv[1:])

    arguments = build_parser().parse_args(argv)
    code = arguments.handler(arguments)
    sys.stdout.flush()
    return code
