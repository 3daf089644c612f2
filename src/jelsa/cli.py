# jelsa command line

import argparse
import importlib
import sys

from jelsa import __version__, model, sizedac, tables

# Map commands that parse their own arguments to their modules
DISPATCHED = {
    "guardring": ("jelsa.guardring", "check the guard rings of a GDS cell"),
    "noise-fit": ("jelsa.noisefit", "fit the decision sigma of the comparator static noise case"),
}


def not_built(name):
    def handler(arguments):
        print(f"jelsa {name}: not built yet", file=sys.stderr)
        return 2

    return handler


def dispatch(command, argv):
    module_name = DISPATCHED[command][0]

    # Import late, so the other commands work while a module is missing
    try:
        module = importlib.import_module(module_name)
    except ModuleNotFoundError as error:
        if error.name != module_name:
            raise
        print(f"jelsa {command}: module {module_name} is missing", file=sys.stderr)
        return 2

    return module.main(argv)


def build_parser():
    parser = argparse.ArgumentParser(
        prog="jelsa",
        description="Size, draw and sign off the jelsa readout blocks.",
    )
    parser.add_argument("--version", action="version", version=f"jelsa {__version__}")
    commands = parser.add_subparsers(dest="command", metavar="command", required=True)

    # Add the tables command
    table_parser = commands.add_parser("tables", help="build the gm/ID tables from the kit models")
    tables.add_arguments(table_parser)
    table_parser.set_defaults(handler=tables.run)

    # Add the sizing commands
    size = commands.add_parser("size", help="size a block and write its JSON under sizing/")
    blocks = size.add_subparsers(dest="block", metavar="block", required=True)

    dac = blocks.add_parser("dac", help="size the split capacitor DAC")
    dac.add_argument("--bits", type=int, help="converter resolution")
    dac.add_argument("--ef-order", type=int, help="order of the error feedback")
    dac.add_argument("--osr", type=int, help="oversampling ratio")
    dac.add_argument("--msb-bits", type=int, help="bits of the MSB segment (default: the smallest that the feedback allows)")
    dac.add_argument("--kit", default="sky130A", help="process kit under PDK_ROOT (default sky130A)")
    dac.add_argument("--output", default="sizing/dac.json", help="sizing JSON to write (default sizing/dac.json)")
    dac.add_argument("--limits", default="signoff/adc_core.limits.toml", help="specification with the corners")
    dac.set_defaults(handler=sizedac.run)

    comparator = blocks.add_parser("comparator", help="size the comparator")
    comparator.add_argument("--noise", metavar="VOLTS", help="input-referred noise, for example 0.35m")
    comparator.add_argument("--tdec", metavar="SECONDS", help="decision time, for example 15n")
    comparator.set_defaults(handler=not_built("size comparator"))

    csa = blocks.add_parser("csa", help="size the charge amplifier and shaper")
    csa.add_argument("--cdet", metavar="FARADS", help="detector capacitance, for example 5p")
    csa.add_argument("--tpeak", metavar="SECONDS", help="shaper peaking time, for example 1u")
    csa.set_defaults(handler=not_built("size csa"))

    # Add the model command
    model_parser = commands.add_parser("model", help="run the SAR ADC model with error feedback")
    model.add_arguments(model_parser)
    model_parser.set_defaults(handler=model.run)

    # Add the check command
    check = commands.add_parser("check", help="print the signoff verdict and table")
    check.set_defaults(handler=not_built("check"))

    # List the dispatched commands for --help only. main hands their arguments over unparsed,
    # because argparse.REMAINDER rejects a leading option such as --gds.
    for command, (module_name, summary) in DISPATCHED.items():
        commands.add_parser(command, help=f"{summary} ({module_name})", add_help=False)

    return parser


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]

    if argv and argv[0] in DISPATCHED:
        return dispatch(argv[0], argv[1:])

    arguments = build_parser().parse_args(argv)
    return arguments.handler(arguments)
