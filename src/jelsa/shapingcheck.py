# Shaping gain check on fixture weights

import argparse
import sys
import tomllib
from pathlib import Path

from jelsa import model

ROW = "sfdr_gain"


def row_minimum(limits, row=ROW):
    """The locked minimum of a specification row."""
    try:
        with open(limits, "rb") as stream:
            rows = tomllib.load(stream)["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise model.ModelError(f"can't read the rows of {limits}: {error}") from None
    found = [entry for entry in rows if entry.get("name") == row]
    if len(found) != 1 or not isinstance(found[0].get("min"), (int, float)):
        raise model.ModelError(f"{limits} has no single row {row} with a minimum")
    return float(found[0]["min"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jelsa.shapingcheck", description="Hold the model's median shaping gain to the sfdr_gain row.")
    parser.add_argument("--sizing", default="tests/cases/dac_sizing.json")
    parser.add_argument("--netlist", default="tests/cases/dac_extracted.spice")
    parser.add_argument("--limits", default="signoff/adc_core.limits.toml")
    parser.add_argument("--mc", type=int, default=40)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)

    try:
        minimum = row_minimum(arguments.limits)
        sizing = model.load_sizing(arguments.sizing)
        network = model.read_netlist(arguments.netlist, sizing, parameters=model.cap_parameters(sizing["kit"]))
        weights = model.solve_weights(network, sizing, arguments.mc, arguments.seed)
        print(f"  {Path(arguments.netlist).name}: {arguments.mc} draws, {model.CONVERSIONS} conversions each, shaping on and off", flush=True)
        result = model.shaping_run(weights, sizing, model.sine(), arguments.seed)
        values = model.figures(result, arguments.mc, sizing["osr"])
    except model.ModelError as error:
        print(f"shaping gain: FAIL {error}", flush=True)
        return 1

    gain = values["sfdr_gain_db"]
    summary = f"median {gain:.2f} dB (on {values['sfdr_on_db']:.1f} dB, off {values['sfdr_off_db']:.1f} dB), row minimum {minimum:g} dB"
    if not gain >= minimum:
        print(f"shaping gain: FAIL {summary}", flush=True)
        return 1
    print(f"shaping gain: PASS {summary}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
