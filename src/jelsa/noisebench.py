"""Comparator noise bench"""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from jelsa import benchpost, noisefit

NOISE_DECK = "build/xschem/tb_comparator_noise.spice"
STATIC_DECK = "build/xschem/tb_comparator_static.spice"
LATCH_DEVICES = ("mpl1", "mpl2", "mpl3", "mpl4", "mnl3", "mnl4")


class BenchError(Exception):
    pass


def bench_body(path):
    """The instance line and the code block of an xschem testbench netlist, without the kit's model library."""
    text = Path(path).read_text()
    begin, end = "**** begin user architecture code", "**** end user architecture code"
    if begin not in text or end not in text:
        raise BenchError(f"{path} has no code block")
    instances = [line for line in text[:text.index(begin)].splitlines() if line.lower().startswith("xdut ")]
    if len(instances) != 1:
        raise BenchError(f"{path} must instantiate the comparator once as xdut")
    code = [line for line in text[text.index(begin) + len(begin):text.index(end)].splitlines()
            if not line.lower().startswith(".lib ")]
    return "\n".join(instances + code)


def compose(body, header, netlist, title, parameters=()):
    """A deck on signoff's header and cells, with the corner's parameters restated after the bench's own."""
    header_text = Path(header).read_text()
    corner_parameters = [line for line in header_text.splitlines() if line.lower().startswith(".param ")]
    control = body.index(".control") if ".control" in body else len(body)
    extra = [f".param {name}={value:.6g}" for name, value in parameters]
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}", body[:control].rstrip(),
                      *corner_parameters, *extra, body[control:], ".end", ""])


def simulate(deck, folder, name):
    """Run ngspice on one deck in the run folder, and return its log and CPU seconds."""
    (folder / f"{name}.sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"ngspice reported an error on {name}.sp: {errors[0]}")
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {name}.sp")
    return text, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def static_parameters(log, latch):
    """The static deck's source sizes from the noise log, in V and A."""
    figure = benchpost.figure_from_log
    parameters = [("sigma", figure(log, "noise_uv") * 1e-6), ("na", figure(log, "static_source_uv") * 1e-6),
                  ("latch", latch)]
    parameters += [(f"nl_{device}", figure(log, f"static_latch_{device}_na") * 1e-9) for device in LATCH_DEVICES]
    for name, value in parameters:
        if not value >= 0:
            raise BenchError(f"the noise bench sizes {name} as {value}")
    return parameters


def own_run(folder, corner):
    """True in the run at the corner's own supply, which signoff names after the corner."""
    return folder.name == corner


def run(arguments):
    environment = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("DIR", "CORNER", "VDD", "HEADER", "NETLIST")}
    missing = [f"SIGNOFF_{key}" for key, value in environment.items() if not value]
    if missing:
        raise BenchError(f"{', '.join(missing)} must be set")
    folder, corner, vdd = Path(environment["DIR"]), environment["CORNER"], float(environment["VDD"])
    header, netlist = environment["HEADER"], environment["NETLIST"]

    # Noise figure, time constants and source sizes
    print(f"running the noise deck at {corner}, {vdd:g} V")
    deck = compose(bench_body(arguments.noise_deck), header, netlist, f"comparator noise at {corner}, {vdd:g} V")
    log, seconds = simulate(deck, folder, "noise")
    print(log)
    print(f"noise_cpu_s = {seconds:.4g}")

    # Prediction of the noise figure
    sizing = json.loads(Path(arguments.sizing).read_text())
    predicted = benchpost.prediction(sizing, corner, vdd, "noise_uv")
    if predicted is None:
        print(f"note: {arguments.sizing} predicts no noise_uv at {corner}, {vdd:g} V")
    else:
        print(f"predicted_noise_uv = {predicted:.6g}")
        print(f"prediction_error_pct = {benchpost.error_pct(benchpost.figure_from_log(log, 'noise_uv'), predicted):.6g}")
    if not own_run(folder, corner):
        print("note: the static case runs only at the corner's own supply")
        return 0

    # Static case
    print(f"running the static case at {corner}")
    parameters = static_parameters(log, arguments.latch_noise)
    deck = compose(bench_body(arguments.static_deck), header, netlist, f"comparator static case at {corner}",
                   parameters)
    log, seconds = simulate(deck, folder, "static")
    print(log)
    print(f"static_cpu_s = {seconds:.4g}")
    wave = folder / "static_wave.txt"
    if not wave.is_file():
        raise BenchError(f"{wave} is missing")
    return noisefit.main(["--log", str(folder / "static.log"), "--wave", str(wave)])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jelsa.noisebench",
                                     description="run the comparator's noise bench and, at the corner's own supply, "
                                                 "its static case")
    parser.add_argument("--noise-deck", default=NOISE_DECK)
    parser.add_argument("--static-deck", default=STATIC_DECK)
    parser.add_argument("--sizing", default="sizing/comparator.json")
    parser.add_argument("--latch-noise", type=float, default=1, help="scale of the latch devices' sources (default 1)")
    arguments = parser.parse_args(argv)
    try:
        return run(arguments)
    except (BenchError, benchpost.BenchError, OSError, ValueError) as error:
        print(f"Error: noise-bench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
