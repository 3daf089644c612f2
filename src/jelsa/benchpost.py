"""Bench post-processing"""

import argparse
import bisect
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
        print(f"cin_{case}_ff = {slope * 1e15:.6g}")
        capacitances.append(slope * 1e15)
    print(f"cin_ff = {max(capacitances):.6g}")
    return 0


# Decision-time bench
WAVE_COLUMNS = ("time", "clkc", "outp", "outn", "lx", "ly", "vin", "ck_h", "smp_h", "sample")
SEARCH_WIDTH_MV = 0.0100
INPUT_TOLERANCE_MV = 1e-4
INSIDE_TOLERANCE_MV = 1e-6
OVERDRIVE_MV = 1.0
OVERDRIVE_TOLERANCE_MV = 0.1
SATURATING_V = 0.5
READ_BEFORE_FALL = 0.1e-9
TIMED_FIGURES = ("tdec_after_high_high_latch_ns", "tdec_after_high_low_ns", "tdec_after_low_high_ns",
                 "tdec_after_low_low_latch_ns")


def number(word, where):
    if not re.fullmatch(NUMBER, word) or not math.isfinite(float(word)):
        raise BenchError(f"{where}: '{word}' is not a finite number")
    return float(word)


def log_words(text, key, count):
    """The words after key on each line that starts with it, count of them to a line."""
    rows = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0] == key:
            if len(words) != count + 1:
                raise BenchError(f"garbled line in run.log: '{line.strip()[:80]}'")
            rows.append(words[1:])
    return rows


def supplies(text):
    rows = log_words(text, "tdec_supplies", 2)
    if len(rows) != 1:
        raise BenchError(f"run.log prints {len(rows)} tdec_supplies lines, not one")
    vdda, vddl = (number(word, "tdec_supplies") for word in rows[0])
    if not 2.5 < vdda < 4.0 or not 1.4 < vddl < 2.2:
        raise BenchError(f"the supplies read {vdda} V and {vddl} V")
    return vdda, vddl


def decision(outp, outn, vddl, where):
    half = vddl / 2
    if outp > half > outn:
        return 1
    if outn > half > outp:
        return 0
    raise BenchError(f"{where}: OUTP {outp:.4g} V and OUTN {outn:.4g} V are not a decision")


def search_steps(text):
    """{history: [(step, input_mv, decision, outp_v, outn_v)]} from the tdec_search lines."""
    steps = {"high": [], "low": []}
    for words in log_words(text, "tdec_search", 6):
        history, step = words[0], words[1]
        if history not in steps or not step.isdigit():
            raise BenchError(f"garbled search line: 'tdec_search {' '.join(words)}'")
        values = [number(word, f"search step {step} after {history}") for word in words[2:]]
        if values[1] not in (0, 1):
            raise BenchError(f"search step {step} after {history} prints the decision {words[3]}")
        steps[history].append((int(step), *values))
    return steps


def check_search(history, steps, vddl):
    """The trip point after one kind of decision, from its search steps, checked step by step."""
    where = f"the search after {history}"
    if [step[0] for step in steps] != list(range(len(steps))):
        raise BenchError(f"{where} prints the steps {[step[0] for step in steps]}, not 0, 1, 2 and on")
    if len(steps) < 2:
        raise BenchError(f"{where} did not try both sides")
    below, above = -math.inf, math.inf
    for step, input_mv, decided, outp, outn in steps:
        if decision(outp, outn, vddl, f"{where}, step {step}") != decided:
            raise BenchError(f"{where}, step {step}: the printed decision {decided:g} disagrees with OUTP and OUTN")

        # Once both sides are known, every input must lie inside the bracket that the steps before it leave
        if math.isfinite(below) and math.isfinite(above):
            if not below + INSIDE_TOLERANCE_MV < input_mv < above - INSIDE_TOLERANCE_MV:
                raise BenchError(f"{where}, step {step}: the input {input_mv:g} mV lies outside the bracket from "
                                 f"{below:g} mV to {above:g} mV that the steps before it leave, so an earlier step "
                                 "moved the wrong bound")
        if decided and input_mv <= below:
            raise BenchError(f"{where}, step {step}: {input_mv:g} mV decides high, but {below:g} mV decided low")
        if not decided and input_mv >= above:
            raise BenchError(f"{where}, step {step}: {input_mv:g} mV decides low, but {above:g} mV decided high")
        if decided:
            above = min(above, input_mv)
        else:
            below = max(below, input_mv)
    if not (math.isfinite(below) and math.isfinite(above)):
        raise BenchError(f"{where} never decided both ways")
    if above - below > SEARCH_WIDTH_MV * 1.001:
        raise BenchError(f"{where} did not close: {1e3 * (above - below):.3g} uV wide after {len(steps)} steps")
    return (below + above) / 2


def timing_cost(text, wave):
    """CPU seconds and iterations of the timing run, from the one rusage report that follows it, and its span."""
    found = {}
    for label in ("Total analysis time (seconds)", "Transient iterations"):
        values = re.findall(rf"(?m)^{re.escape(label)} = (\S+)\s*$", text)
        if len(values) != 1:
            raise BenchError(f"run.log prints {len(values)} lines '{label} = number' after the timing run, not one")
        found[label] = number(values[0], label)
    seconds, iterations = found.values()
    span_us = wave["time"][-1] * 1e6
    if seconds <= 0 or iterations <= 0 or span_us <= 0:
        raise BenchError(f"the timing run reports {seconds:g} s and {iterations:g} iterations over {span_us:g} us")
    return seconds, iterations, span_us


def read_wave(path, required=WAVE_COLUMNS):
    """Columns of a wrdata file written with one time scale and a header of vector names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")
    names = lines[0].split()
    missing = [name for name in ("time", *required) if name not in names]
    if missing:
        raise BenchError(f"{path} has no column {', '.join(dict.fromkeys(missing))}")
    columns = {name: [] for name in names}
    for row, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise BenchError(f"{path}:{row}: expected {len(names)} numbers, read '{line.strip()[:60]}'")
        for name, word in zip(names, words):
            columns[name].append(float(word))
    times = columns["time"]
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path}: the time column does not rise row by row")
    return columns


def value_at(times, values, moment):
    index = bisect.bisect_left(times, moment)
    if index == 0 or index == len(times):
        if times[min(index, len(times) - 1)] == moment:
            return values[min(index, len(times) - 1)]
        raise BenchError(f"{moment * 1e9:.3f} ns lies outside the waveform")
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (moment - t0) / (t1 - t0)


def crossings(times, values, level, rising, start=-math.inf, end=math.inf):
    """Times at which the waveform passes level in one direction, between start and end."""
    found = []
    first = max(1, bisect.bisect_left(times, start))
    last = min(len(times), bisect.bisect_right(times, end) + 1)
    for index in range(first, last):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            moment = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
            if start < moment <= end:
                found.append(moment)
    return found


def first_crossing(times, values, level, rising, start, end):
    found = crossings(times, values, level, rising, start, end)
    return found[0] if found else None


def shifter_delay(wave, source, target, low_level, high_level):
    """Largest delay from an edge of source at low_level to the same edge of target at high_level."""
    times = wave["time"]
    edges = sorted([(moment, True) for moment in crossings(times, wave[source], low_level, True)]
                   + [(moment, False) for moment in crossings(times, wave[source], low_level, False)])
    if {rising for _, rising in edges} != {True, False}:
        raise BenchError(f"{source.upper()} does not both rise and fall in the waveform")
    delays = []
    for index, (moment, rising) in enumerate(edges):
        following = edges[index + 1][0] if index + 1 < len(edges) else times[-1]
        reached = first_crossing(times, wave[target], high_level, rising, moment, following)
        if reached is None:
            raise BenchError(f"{target.upper()} does not follow the {source.upper()} edge at {moment * 1e9:.3f} ns")
        delays.append(reached - moment)
    return max(delays)


def evaluate_windows(wave, vddl):
    """(CLKC rising time, read time) of every evaluate window, read just before CLKC falls."""
    times, clock = wave["time"], wave["clkc"]
    windows = []
    for rise in crossings(times, clock, vddl / 2, True):
        fall = first_crossing(times, clock, vddl / 2, False, rise, math.inf)
        if fall is None:
            raise BenchError(f"CLKC does not fall after its edge at {rise * 1e9:.3f} ns")
        windows.append((rise, fall - READ_BEFORE_FALL))
    return windows


def plan(text):
    rows = [line.split()[1:] for line in text.split("\n") if line.split()[:1] == ["tdec_plan"]]
    if len(rows) != 1:
        raise BenchError(f"run.log prints {len(rows)} tdec_plan lines, not one")
    entries = rows[0]
    if not entries or entries[0][0] != "S" or any(entry not in ("S+", "S-", "d+", "d-", "sample") for entry in entries):
        raise BenchError(f"the plan '{' '.join(entries)}' must begin with a saturating decision and hold only "
                         "S+, S-, d+, d- and sample")
    return entries


def decisions(entries):
    """(kind, sign, history, sign before) of each decision of the plan. A sampling phase starts a new history."""
    found, history, before = [], None, None
    for entry in entries:
        if entry == "sample":
            history = "sampling"
            continue
        found.append((entry[0], entry[1], history, before))
        history = before = "high" if entry[1] == "+" else "low"
    return found


def time_decisions(wave, entries, trips, vdda, vddl):
    """{figure name: [decision times in s]}, after checking every decision of the timing run."""
    times = wave["time"]
    windows = evaluate_windows(wave, vddl)
    planned = decisions(entries)
    if len(windows) != len(planned):
        raise BenchError(f"the waveform holds {len(windows)} evaluate windows, and the plan {len(planned)} decisions")
    timed = {name: [] for name in TIMED_FIGURES}
    for index, ((kind, sign, history, before), (rise, read)) in enumerate(zip(planned, windows)):
        name = f"decision {index} ({kind}{sign}" + (f" after {history})" if history else ")")
        high = sign == "+"
        following = windows[index + 1][0] if index + 1 < len(windows) else times[-1]

        # Check the applied input
        applied = value_at(times, wave["vin"], rise)
        if kind == "S":
            if abs(applied) < SATURATING_V or (applied > 0) != high:
                raise BenchError(f"{name}: the applied input is {applied:g} V, not a saturating one of its sign")
        else:
            overdrive = 1e3 * applied - trips[history]
            wanted = OVERDRIVE_MV if high else -OVERDRIVE_MV
            if abs(overdrive - wanted) > OVERDRIVE_TOLERANCE_MV:
                raise BenchError(f"{name}: the input lies {overdrive:+.4f} mV from the trip point after {history}, "
                                 f"not {wanted:+g} mV")

        # Check the decision that the control reads
        outp, outn = value_at(times, wave["outp"], read), value_at(times, wave["outn"], read)
        latch, other = ("ly", "lx") if high else ("lx", "ly")
        wrong_latch = first_crossing(times, wave[other], vdda / 2, True, rise, read)
        read_high = outp > vddl / 2
        if read_high != (outn < vddl / 2):
            raise BenchError(f"{name}: OUTP {outp:.3g} V and OUTN {outn:.3g} V are not complementary at the end of "
                             "the window")
        if read_high != high:
            if first_crossing(times, wave["outp"], vddl / 2, high, read, following) is not None:
                raise BenchError(f"{name}: late decision, OUTP crosses VDDL/2 after the end of the window")
            if wrong_latch is not None:
                raise BenchError(f"{name}: wrong decision, {other.upper()} rises and OUTP reads {outp:.3g} V")
            raise BenchError(f"{name}: missing decision, OUTP and OUTN never cross VDDL/2 in the window")
        if wrong_latch is not None:
            raise BenchError(f"{name}: wrong decision, {other.upper()} rises in the window")
        if kind == "S":
            continue

        # Time the decision from the CLKC edge
        held = before == ("high" if high else "low")
        if held:
            moment = first_crossing(times, wave[latch], vdda / 2, True, rise, read)
            if moment is None:
                raise BenchError(f"{name}: missing decision, {latch.upper()} never crosses VDDA/2 in the window")
        else:
            edges = [first_crossing(times, wave[output], vddl / 2, rising, rise, read)
                     for output, rising in (("outp", high), ("outn", not high))]
            if None in edges:
                raise BenchError(f"{name}: missing decision, an output never crosses VDDL/2 in the window")
            moment = max(edges)
        figure = f"tdec_after_{history}_{'high' if high else 'low'}{'_latch' if held else ''}_ns"
        timed.setdefault(figure, []).append(moment - rise)
        edge = f"{latch.upper()} at VDDA/2, outputs hold" if held else "the later of OUTP and OUTN at VDDL/2"
        print(f"{name}: {1e3 * applied:+.4f} mV applied, {(moment - rise) * 1e9:.4g} ns to {edge}")
    for name, values in timed.items():
        if not values:
            raise BenchError(f"the plan times no decision for {name}")
    if not any(name.startswith("tdec_after_sampling") for name in timed):
        raise BenchError("the plan times no decision after sampling")
    return timed


def run_tdec(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner, vdd = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_VDD")
    if not corner or not vdd:
        raise BenchError("SIGNOFF_CORNER and SIGNOFF_VDD must be set")
    for name in ("run.log", arguments.wave):
        if not (folder / name).is_file():
            raise BenchError(f"{folder / name} is missing")
    text = (folder / "run.log").read_text(errors="replace")
    vdda, vddl = supplies(text)

    # Re-check both trip-point searches
    trips = {}
    for history, steps in search_steps(text).items():
        trips[history] = check_search(history, steps, vddl)
        printed = figure_from_log(text, f"trip_{history}_mv")
        if abs(printed - trips[history]) > INPUT_TOLERANCE_MV:
            raise BenchError(f"run.log prints trip_{history}_mv = {printed:g}, its steps give {trips[history]:g}")
        print(f"search after {history}: {len(steps)} steps, trip point {trips[history]:.5f} mV")
    trips["sampling"] = (trips["high"] + trips["low"]) / 2
    for name, value in (("trip_mv", trips["sampling"]), ("memory_mv", trips["high"] - trips["low"])):
        if abs(figure_from_log(text, name) - value) > INPUT_TOLERANCE_MV:
            raise BenchError(f"run.log prints {name} = {figure_from_log(text, name):g}, the steps give {value:g}")

    # Check and time every decision of the timing run
    wave = read_wave(folder / arguments.wave)
    timed = time_decisions(wave, plan(text), trips, vdda, vddl)
    print("note: the _latch_ns figures time LX or LY at VDDA/2, since OUTP and OUTN keep their levels")
    for name, values in timed.items():
        print(f"{name} = {max(values) * 1e9:.6g}")
    tdec_ns = max(max(values) for values in timed.values()) * 1e9
    print(f"tdec_ns = {tdec_ns:.6g}")
    print(f"shifter_clkc_ns = {shifter_delay(wave, 'clkc', 'ck_h', vddl / 2, vdda / 2) * 1e9:.6g}")
    print(f"shifter_sample_ns = {shifter_delay(wave, 'sample', 'smp_h', vddl / 2, vdda / 2) * 1e9:.6g}")

    # Report what the timing run cost
    seconds, iterations, span_us = timing_cost(text, wave)
    print(f"timing_cpu_s = {seconds:.6g}")
    print(f"timing_iterations = {iterations:.6g}")
    print(f"cpu_s_per_us = {seconds / span_us:.6g}")

    # Compare with the sizing's prediction
    predicted = prediction(json.loads(Path(arguments.sizing).read_text()), corner, float(vdd), "tdec_ns")
    if predicted is None:
        print(f"note: {arguments.sizing} predicts no tdec_ns at {corner}, {vdd} V")
        return 0
    print(f"predicted_tdec_ns = {predicted:.6g}")
    print(f"prediction_error_pct = {error_pct(tdec_ns, predicted):.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jelsa.benchpost")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("prediction", help="error of the sizing's prediction against the figure in run.log")
    one.add_argument("figure")
    one.add_argument("--sizing", default="sizing/comparator.json")
    commands.add_parser("charge", help="input charge nonlinearity of the sampling bench")
    tdec = commands.add_parser("tdec", help="re-check the trip-point searches and time the decisions")
    tdec.add_argument("--sizing", default="sizing/comparator.json")
    tdec.add_argument("--wave", default="tdec_wave.txt")
    arguments = parser.parse_args(argv)
    try:
        return {"prediction": run_prediction, "charge": run_charge, "tdec": run_tdec}[arguments.command](arguments)
    except (BenchError, OSError, ValueError) as error:
        print(f"Error: jelsa.benchpost: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
