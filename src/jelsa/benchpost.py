"""Bench post-processing"""

import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def figure_from_log(text, name):
    """The last value printed as 'name = number'."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise BenchError(f"the log prints no line '{name} = number'")
    if not re.fullmatch(NUMBER, found[-1]) or not math.isfinite(float(found[-1])):
        raise BenchError(f"{name} is printed as '{found[-1]}', not a finite number")
    return float(found[-1])


def prediction(sizing, corner, vdd, name):
    """The sizing's predicted figure at this corner and supply, or None where it predicts none."""
    predicted = sizing.get("predicted")
    if not isinstance(predicted, dict):
        raise BenchError("the sizing file has no 'predicted' table")
    entry = predicted.get(corner)
    if entry is None or abs(float(entry.get("vdd", math.nan)) - vdd) > 1e-6:
        return None
    if name not in entry:
        raise BenchError(f"the prediction at {corner} has no {name}")
    value = float(entry[name])
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"the prediction of {name} at {corner} is {value}, which can't be compared")
    return value


def error_pct(measured, predicted):
    return abs(measured - predicted) / predicted * 100


def run_prediction(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not corner or not vdd:
        raise BenchError("SIGNOFF_CORNER and SIGNOFF_VDD must be set")
    log = folder / "run.log"
    if not log.is_file():
        raise BenchError(f"{log} is missing")
    measured = figure_from_log(log.read_text(errors="replace"), arguments.figure)
    sizing = json.loads(Path(arguments.sizing).read_text())
    predicted = prediction(sizing, corner, float(vdd), arguments.figure)
    if predicted is None:
        print(f"note: {arguments.sizing} predicts no {arguments.figure} at {corner}, {vdd} V")
        return 0
    print(f"predicted_{arguments.figure} = {predicted:.6g}")
    print(f"prediction_error_pct = {error_pct(measured, predicted):.6g}")
    return 0


def read_columns(path, count):
    rows = []
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != count or not all(re.fullmatch(NUMBER, word) for word in words):
            raise BenchError(f"{path}:{number}: expected {count} numbers, read '{line.strip()[:60]}'")
        rows.append([float(word) for word in words])
    if len(rows) < 10:
        raise BenchError(f"{path} holds {len(rows)} rows, too few to fit")
    return rows


def charge_error(points):
    """Largest departure of the charge from its straight-line fit, and the slope, from (voltage, charge) pairs."""
    count = len(points)
    mean_v = sum(v for v, _ in points) / count
    mean_q = sum(q for _, q in points) / count
    spread = sum((v - mean_v) ** 2 for v, _ in points)
    if spread <= count * 1e-12:
        raise BenchError("the input voltage does not move")
    slope = sum((v - mean_v) * (q - mean_q) for v, q in points) / spread
    worst = max(abs(q - mean_q - slope * (v - mean_v)) for v, q in points)
    return worst, slope


def run_charge(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    capacitances = []
    for case in ("held", "on"):
        path = folder / f"sampling_{case}.txt"
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        # wrdata writes time and value pairs for each vector
        rows = read_columns(path, 4)
        worst, slope = charge_error([(row[1], row[3]) for row in rows])
        print(f"charge_error_{case}_fc = {worst * 1e15:.6g}")
        print(f"cin_{case}_ff = {slope * 1e15 / 2:.6g}")
        capacitances.append(slope * 1e15 / 2)
    print(f"cin_ff = {max(capacitances):.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jelsa.benchpost")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("prediction", help="error of the sizing's prediction against the figure in run.log")
    one.add_argument("figure")
    one.add_argument("--sizing", default="sizing/comparator.json")
    commands.add_parser("charge", help="input charge nonlinearity of the sampling bench")
    arguments = parser.parse_args(argv)
    try:
        return {"prediction": run_prediction, "charge": run_charge}[arguments.command](arguments)
    except (BenchError, OSError, ValueError) as error:
        print(f"Error: jelsa.benchpost: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
