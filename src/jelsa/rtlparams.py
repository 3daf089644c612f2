# Control parameters for Icarus

import argparse
import json
import sys
from pathlib import Path

PHASES = (
    ("sample", "SAMPLE_CYCLES"),
    ("reset", "RESET_CYCLES"),
    ("evaluate", "EVALUATE_CYCLES"),
    ("settle", "SETTLE_CYCLES"),
    ("output", "OUTPUT_CYCLES"),
)
CONTROL_TOP = "sar_ef_ctrl"

# The testbench reads dout as a decimal of nine digits at most.
MAX_BITS = 24


class ParameterError(Exception):
    pass


def whole_number(value, name, minimum=1):
    # bool is an int in Python, and 10.0 is not a cycle count
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{name} must be an integer, got {json.dumps(value)}")
    if value < minimum:
        raise ParameterError(f"{name} must be at least {minimum}, got {value}")
    return value


def field(data, *keys):
    node = data
    for depth, key in enumerate(keys):
        if not isinstance(node, dict) or key not in node:
            raise ParameterError(f"missing field {'.'.join(keys[:depth + 1])}")
        node = node[key]
    return node


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no such file {path}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None

    # bits and clock
    bits = whole_number(field(data, "bits"), "bits", minimum=2)
    if bits > MAX_BITS:
        raise ParameterError(f"bits must be at most {MAX_BITS}, got {bits}")
    parameters = {"BITS": bits}
    clock = whole_number(field(data, "timing", "clock_mhz"), "timing.clock_mhz")

    # phase lengths in clock cycles
    for key, name in PHASES:
        parameters[name] = whole_number(field(data, "timing", "cycles", key), f"timing.cycles.{key}")
    if parameters["RESET_CYCLES"] < 2:
        raise ParameterError("timing.cycles.reset must be at least 2, because the LSB capacitors "
                             f"move one cycle after sampling ends, got {parameters['RESET_CYCLES']}")
    return parameters, clock


def flags(parameters, clock, top):
    values = dict(parameters)
    if top != CONTROL_TOP:
        values["CLOCK_MHZ"] = clock
    return [f"-P{top}.{name}={value}" for name, value in values.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m jelsa.rtlparams",
        description="Print the iverilog -P flags of the SAR and EF control from a DAC sizing JSON.")
    parser.add_argument("sizing", help="DAC sizing JSON (sizing/dac.json)")
    parser.add_argument("--top", default="tb_sar_ef_ctrl",
                        help="top module that takes the flags (default tb_sar_ef_ctrl)")
    try:
        args = parser.parse_args(argv)
    except SystemExit as exit_request:
        return 0 if exit_request.code in (0, None) else 2

    try:
        parameters, clock = read_parameters(args.sizing)
    except ParameterError as error:
        print(f"rtlparams: {args.sizing}: {error}", file=sys.stderr)
        return 2
    print(" ".join(flags(parameters, clock, args.top)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
