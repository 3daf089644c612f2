"""First-cut comparator predictions"""

import argparse
import json
import math
import re
import subprocess
import sys
from collections import Counter, defaultdict
from pathlib import Path

from jelsa import benchpost, rcnetlist

SIZING = Path("sizing/comparator.json")
CONFIG = "signoff/adc_core.toml"
SCHEMATIC = Path("build/xschem/comparator.spice")
WIRED = Path("build/firstcut/comparator.spice")
RUNS = Path("build/signoff/adc_core.sim.comparator_noise+comparator_tdec/spec")
# The noise bench's driver keeps the .noise deck's log, and the decision-time bench prints from its post script
FIGURES = {"comparator_noise": ("noise.log", "noise_uv"), "comparator_tdec": ("post.log", "tdec_ns")}
SUPPLIES = {"tt": 3.3, "ss_hot": 3.0, "ss_cold": 3.0, "ff_hot": 3.6, "ff_cold": 3.6,
            "sf_hot": 3.0, "sf_cold": 3.0, "fs_hot": 3.0, "fs_cold": 3.0}
RAILS = {"VSSA", "VDDA", "VDDL"}


class FirstCutError(Exception):
    pass


def figure(log, name):
    if not log.is_file():
        raise FirstCutError(f"{log} is missing")
    try:
        return benchpost.figure_from_log(log.read_text(errors="replace"), name)
    except benchpost.BenchError as error:
        raise FirstCutError(f"{log}: {error}") from None


# Schematic netlist
def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FirstCutError(f"{path}: {error.strerror}") from None


def terminal_counts(text, path):
    """Drain, gate and source terminals on each net of the subcircuit, by upper-case net name."""
    # Join continuation lines
    cards = []
    for number, line in enumerate(text.split("\n"), 1):
        if line.startswith("+") and cards:
            cards[-1][1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append([number, line.strip()])

    counts = Counter()
    ports = None
    for number, card in cards:
        words = card.split()
        head = words[0].lower()
        if head == ".subckt" and ports is None:
            ports = [word.upper() for word in words[2:]]
        elif head == ".ends" and ports is not None:
            break
        elif head.startswith("x") and ports is not None:
            # Drain, gate, source, body and model come before the first parameter
            plain = [word for word in words[1:6] if "=" not in word]
            if len(plain) != 5 or not plain[4].startswith("sky130_fd_pr__") or "fet_" not in plain[4]:
                raise FirstCutError(f"{path}:{number}: can't read '{card[:60]}' as a transistor")
            counts.update(word.upper() for word in plain[:3])
        else:
            raise FirstCutError(f"{path}:{number}: can't read '{card[:60]}'")
    if ports is None:
        raise FirstCutError(f"{path}: no .subckt")
    if not counts:
        raise FirstCutError(f"{path}: no transistors")
    for port in ports:
        counts.setdefault(port, 0)
    return dict(counts)


# Extracted wiring
def wiring_by_net(path):
    """Wiring capacitance on each net of Magic's c netlist in fF, a coupling capacitor counted on both its nets."""
    try:
        netlist = rcnetlist.read(path)
    except rcnetlist.MergeError as error:
        raise FirstCutError(str(error)) from None
    totals = defaultdict(float)
    for capacitor in netlist.capacitors:
        first, second = (node.upper() for node in capacitor.nodes)
        totals[first] += capacitor.value * 1e15
        if second != first:
            totals[second] += capacitor.value * 1e15
    if not totals:
        raise FirstCutError(f"{path}: no capacitors")
    return dict(totals)


def fit(points):
    """Least-squares base and slope of capacitance against terminal count."""
    count = len(points)
    if len({terminals for terminals, _ in points}) < 2:
        raise FirstCutError("the nets need at least two different terminal counts to fit a slope")
    mean_n = sum(n for n, _ in points) / count
    mean_c = sum(c for _, c in points) / count
    slope = (sum((n - mean_n) * (c - mean_c) for n, c in points)
             / sum((n - mean_n) ** 2 for n, _ in points))
    return mean_c - slope * mean_n, slope


def wiring_points(c_netlist, schematic):
    """Terminal count and wiring capacitance of every net but the rails."""
    wiring = wiring_by_net(c_netlist)
    terminals = terminal_counts(read_text(schematic), schematic)
    unknown = sorted(set(wiring) - set(terminals))
    if unknown:
        raise FirstCutError(f"{c_netlist}: nets not in {schematic}: {', '.join(unknown)}")
    bare = sorted(net for net in terminals if net not in RAILS and net not in wiring)
    if bare:
        raise FirstCutError(f"{c_netlist}: no wiring capacitor on {', '.join(bare)}")
    return {net: (terminals[net], wiring[net]) for net in sorted(terminals) if net not in RAILS}


def model_ff(wiring, terminals):
    value = wiring["base_ff"] + wiring["per_terminal_ff"] * terminals
    if not math.isfinite(value) or value < 0:
        raise FirstCutError(f"the wiring model gives {value} fF for {terminals} terminals")
    return value


def wired_copy(text, wiring, path="schematic"):
    """The schematic netlist with a capacitor to VSSA on every net but the rails, before the subcircuit's .ends."""
    counts = terminal_counts(text, path)
    lines = text.rstrip("\n").split("\n")
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if not ends:
        raise FirstCutError(f"{path}: no .ends")
    added = [f"Cwire_{net} {net} VSSA {model_ff(wiring, count):.4g}f"
             for net, count in sorted(counts.items()) if net not in RAILS]
    return "\n".join(lines[:ends[0]] + ["* wiring estimate, one capacitor a net"] + added + lines[ends[0]:]) + "\n"


def commit_of(path):
    """Short commit of the clean work tree that holds path."""
    folder = Path(path).resolve().parent
    head = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True)
    if head.returncode != 0:
        raise FirstCutError(f"{path} is not in a git work tree, so its commit can't be named")
    changed = subprocess.run(["git", "-C", str(folder), "status", "--porcelain", "--untracked-files=no"],
                             capture_output=True, text=True)
    if changed.returncode != 0 or changed.stdout.strip():
        raise FirstCutError(f"the work tree of {path} has changes, so its commit does not describe it")
    return head.stdout.strip()


def run_fit(arguments):
    points = wiring_points(arguments.c_netlist, arguments.schematic)
    base, slope = fit(list(points.values()))
    commit = commit_of(arguments.c_netlist)
    if commit_of(arguments.schematic) != commit:
        raise FirstCutError(f"{arguments.c_netlist} and {arguments.schematic} are not from the same commit")

    # Report every net against the fit
    print(f"{'net':10} {'terminals':>9} {'wiring fF':>10} {'fit fF':>8} {'residual fF':>12}")
    residuals = {}
    for net, (terminals, capacitance) in points.items():
        residuals[net] = capacitance - (base + slope * terminals)
        print(f"{net:10} {terminals:9d} {capacitance:10.2f} {base + slope * terminals:8.2f} {residuals[net]:12.2f}")
    rms = math.sqrt(sum(value ** 2 for value in residuals.values()) / len(residuals))
    worst = max(residuals, key=lambda net: abs(residuals[net]))
    print(f"fit over {len(points)} nets: C = {base:.3f} fF + {slope:.3f} fF per terminal, "
          f"rms residual {rms:.2f} fF, worst {worst} {residuals[worst]:+.2f} fF")

    sizing = json.loads(SIZING.read_text())
    sizing["wiring"] = {
        "base_ff": round(base, 3),
        "per_terminal_ff": round(slope, 3),
        "rms_residual_ff": round(rms, 2),
        "from": (f"Magic's c netlist of the comparator at commit {commit} (make all, then signoff extract "
                 f"signoff/adc_core.toml comparator, in a work tree of that commit) against the drain, gate and "
                 f"source terminals of that commit's build/xschem/comparator.spice on its {len(points)} nets other "
                 f"than VSSA, VDDA and VDDL, fitted by least squares with python3 -m jelsa.firstcut fit-wiring"),
    }
    SIZING.write_text(json.dumps(sizing, indent=1) + "\n")
    print(f"wrote the wiring model into {SIZING}")
    return 0


def simulate(command):
    """Run signoff sim, print its output, and return its exit status and lines."""
    result = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, errors="replace")
    print(result.stdout, end="", flush=True)
    return result.returncode, result.stdout.splitlines()


def run_verdicts(lines):
    """What signoff sim printed for each run, by bench and place: its figures, or why the run is void."""
    verdicts = {}
    for line in lines:
        found = re.match(r"(\S+) ([^:]+): (.*)$", line)
        if found and found.group(1) in FIGURES:
            verdicts[found.group(1), found.group(2)] = found.group(3)
    return verdicts


def run_predict(arguments):
    sizing = json.loads(SIZING.read_text())
    if "wiring" not in sizing:
        raise FirstCutError(f"{SIZING} has no wiring model; run python3 -m jelsa.firstcut fit-wiring first")

    # Write the schematic with the wiring estimate
    WIRED.parent.mkdir(parents=True, exist_ok=True)
    WIRED.write_text(wired_copy(read_text(SCHEMATIC), sizing["wiring"], SCHEMATIC))
    print(f"wrote {WIRED} with a wiring capacitor on every net but the rails")

    # Simulate it at every corner's own supply
    print("running the noise and decision-time benches on the wired schematic")
    command = ["signoff", "sim", CONFIG, *FIGURES, "--schematic", "-D", f"comparator_schematic={WIRED}"]
    status, lines = simulate(command)
    # signoff sim exits 1 whenever a row is unmet or not measured, so status 1 is accepted here and every run
    # that is read must have been judged valid.
    if status not in (0, 1):
        raise FirstCutError(f"'{' '.join(command)}' exited with {status}")
    verdicts = run_verdicts(lines)

    predicted = {}
    for corner, vdd in SUPPLIES.items():
        entry = {"vdd": vdd}
        for bench, (log, name) in FIGURES.items():
            # A bench whose rows all name the supply ends runs each corner's own supply in that end's folder
            folder, where = RUNS / bench / corner, corner
            if not folder.is_dir():
                folder, where = RUNS / bench / f"{corner}_vdd_{vdd}", f"{corner} vdd={vdd}"
            verdict = verdicts.get((bench, where))
            if verdict is None:
                raise FirstCutError(f"signoff sim reported no run of {bench} at {where}")
            if not re.search(rf"(^|, ){name}=", verdict):
                raise FirstCutError(f"signoff sim gave no {name} from {bench} at {where}: {verdict[:300]}")
            entry[name] = round(figure(folder / log, name), 2)
        predicted[corner] = entry
        print(corner, entry)

    sizing["predicted_from"] = ("schematic-level ngspice runs of these sizes at each corner's own supply, with a "
                                "capacitor to VSSA on every net from the wiring model, written by python3 -m "
                                "jelsa.firstcut")
    sizing["predicted"] = predicted
    SIZING.write_text(json.dumps(sizing, indent=1) + "\n")
    print(f"wrote {SIZING}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jelsa.firstcut", description=__doc__)
    commands = parser.add_subparsers(dest="command")
    one = commands.add_parser("fit-wiring", help="fit wiring capacitance against terminal count on an extracted cell")
    one.add_argument("c_netlist", help="Magic's c netlist from signoff extract")
    one.add_argument("schematic", help="the xschem netlist of the same commit")
    arguments = parser.parse_args(argv)
    try:
        return run_fit(arguments) if arguments.command == "fit-wiring" else run_predict(arguments)
    except FirstCutError as error:
        print(f"firstcut: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
