"""DAC settling bench"""

import argparse
import bisect
import json
import math
import os
import re
import sys
from pathlib import Path

from jelsa import benchpost
from jelsa.benchpost import (NUMBER, BenchError, crossings, error_pct, first_crossing, log_words, number,
                             value_at)

# Every step that the bench must time, named by the control that moves and the history before it
CASES = ("reset_after_p", "reset_after_n", "msb_p", "msb_n",
         "bit10_p_after_p", "bit10_n_after_p", "bit10_p_after_n", "bit10_n_after_n")
WAVE = "dac_settle_wave.txt"
CURRENTS = ("vdda", "vddl", "vrefp", "vcm")
BAND_LSB = 0.5
SETTLED_LSB = 0.1
HOLD_READ_NS = 10.0
STEP_TOLERANCE = 0.25


def piece(times, values, start, end):
    """The waveform from start to end as (time, value) points, with both ends interpolated."""
    # Take an end within a femtosecond of the last point as that point, since the plan prints its times in ns
    if 0 < end - times[-1] < 1e-15:
        end = times[-1]
    if not times[0] <= start < end <= times[-1]:
        raise BenchError(f"{start * 1e9:.3f} to {end * 1e9:.3f} ns lies outside the waveform")
    first, last = bisect.bisect_right(times, start), bisect.bisect_left(times, end)
    inner = list(zip(times[first:last], values[first:last]))
    return [(start, value_at(times, values, start)), *inner, (end, value_at(times, values, end))]


def average(points):
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def settle_time(times, values, edge, end, lsb, name="the case"):
    """Settling of one step: (time from edge to the last exit from the band, final value, step).

    The final value is the time average of the last HOLD_READ_NS before end, which must move by no more than
    SETTLED_LSB, and the band is BAND_LSB either side of it.
    """
    if not times[0] < edge < end <= times[-1] + 1e-15:
        raise BenchError(f"{name}: the edge at {edge * 1e9:.3f} ns and the hold to {end * 1e9:.3f} ns lie outside "
                         "the waveform")
    hold = HOLD_READ_NS * 1e-9
    if end - edge <= hold:
        raise BenchError(f"{name}: the hold of {(end - edge) * 1e9:.3f} ns is no longer than the "
                         f"{HOLD_READ_NS:g} ns that the final value is read from")

    # Read the final value from the end of the hold
    held = piece(times, values, end - hold, end)
    final = average(held)

    # Find the last exit from the band after the edge
    band = BAND_LSB * lsb
    if abs(held[-1][1] - final) > band:
        raise BenchError(f"{name}: the top plate never enters the band of {BAND_LSB:g} LSB about its final value "
                         f"of {final * 1e3:.4f} mV")
    moved = max(value for _, value in held) - min(value for _, value in held)
    if moved > SETTLED_LSB * lsb:
        raise BenchError(f"{name}: the final value is not settled, the top plate still moves "
                         f"{moved / lsb:.3g} LSB in the last {HOLD_READ_NS:g} ns of its hold")
    settled = edge
    points = piece(times, values, edge, end)
    for (t0, v0), (t1, v1) in zip(reversed(points[:-1]), reversed(points[1:])):
        if abs(v0 - final) > band:
            level = final + math.copysign(band, v0 - final)
            settled = t0 + (t1 - t0) * (v0 - level) / (v0 - v1)
            break
    return settled - edge, final, final - points[0][1]


def plan_cases(text):
    """[(case, control, edge_s, end_s, expected step in LSB)] from the dac_settle_case lines."""
    cases = []
    for words in log_words(text, "dac_settle_case", 5):
        name, control = words[0], words[1]
        edge, end, step = (number(word, f"dac_settle_case {name}") for word in words[2:])
        if name not in CASES:
            raise BenchError(f"run.log names an unknown case '{name}' (known: {', '.join(CASES)})")
        cases.append((name, control, edge * 1e-9, end * 1e-9, step))
    missing = [name for name in CASES if name not in {case[0] for case in cases}]
    if missing:
        raise BenchError(f"run.log times no case {', '.join(missing)}")
    return cases


def one_line(text, key, count):
    rows = log_words(text, key, count)
    if len(rows) != 1:
        raise BenchError(f"run.log prints {len(rows)} {key} lines, not one")
    return [number(word, key) for word in rows[0]]


def supplies(text):
    vdda, vddl = one_line(text, "dac_settle_supplies", 2)
    if not 2.5 < vdda < 4.0 or not 1.4 < vddl < 2.2:
        raise BenchError(f"the supplies read {vdda} V and {vddl} V")
    return vdda, vddl


def control_edge(wave, control, moment, vddl):
    """The VDDL control's crossing of VDDL/2 nearest to the planned edge, within half a nanosecond."""
    found = [edge for rising in (True, False)
             for edge in crossings(wave["time"], wave[control], vddl / 2, rising, moment - 0.5e-9, moment + 0.5e-9)]
    if not found:
        raise BenchError(f"{control.upper()} does not cross VDDL/2 within 0.5 ns of its planned edge at "
                         f"{moment * 1e9:.3f} ns")
    return min(found, key=lambda edge: abs(edge - moment))


def time_cases(wave, cases, lsb, vddl):
    """{case: [(settle_s, final_v, step_v, edge_s)]}, each step checked against its expected size and sign."""
    timed = {}
    for name, control, planned, end, expected in cases:
        if control not in wave:
            raise BenchError(f"the waveform has no column {control} for {name}")
        edge = control_edge(wave, control, planned, vddl)
        settle, final, step = settle_time(wave["time"], wave["top"], edge, end, lsb, name)
        if expected == 0 or not abs(step / lsb / expected - 1) <= STEP_TOLERANCE:
            raise BenchError(f"{name}: the top plate steps {step / lsb:+.1f} LSB at {edge * 1e9:.3f} ns, not "
                             f"{expected:+.1f} LSB within {STEP_TOLERANCE:.0%}")
        timed.setdefault(name, []).append((settle, final, step, edge))
        print(f"{name}: edge at {edge * 1e9:.3f} ns, step {step / lsb:+.1f} LSB to {final * 1e3:.3f} mV, "
              f"settles in {settle * 1e9:.4g} ns")
    return timed


def shifter_delays(wave, pairs, vdda, vddl):
    """{control: largest delay from its VDDL edge at VDDL/2 to the same edge of its shifter output at VDDA/2}."""
    times = wave["time"]
    delays = {}
    for control, output in pairs:
        for name in (control, output):
            if name not in wave:
                raise BenchError(f"the waveform has no column {name} for the shifter of {control.upper()}")
        edges = sorted([(moment, True) for moment in crossings(times, wave[control], vddl / 2, True)]
                       + [(moment, False) for moment in crossings(times, wave[control], vddl / 2, False)])
        if {rising for _, rising in edges} != {True, False}:
            raise BenchError(f"{control.upper()} does not both rise and fall in the waveform")
        worst = 0.0
        for index, (moment, rising) in enumerate(edges):
            following = edges[index + 1][0] if index + 1 < len(edges) else times[-1]
            reached = first_crossing(times, wave[output], vdda / 2, rising, moment, following)
            if reached is None:
                raise BenchError(f"the shifter output {output} does not follow the {control.upper()} edge at "
                                 f"{moment * 1e9:.3f} ns")
            worst = max(worst, reached - moment)
        delays[control] = worst
    return delays


def average_currents(wave, start, end):
    """Average current of each pin from its source into the cell over the window, in A."""
    return {pin: average(piece(wave["time"], wave[f"i_{pin}"], start, end)) for pin in CURRENTS}


def cpu_seconds(text):
    """CPU seconds of reading the netlist and of the analyses, from the one rusage report of the run."""
    found = {}
    for label in ("Netlist loading time", "Subckt and Param expansion time", "Netlist parsing time",
                  "Total analysis time (seconds)"):
        values = re.findall(rf"(?m)^{re.escape(label)}\s*=\s*(\S+)\s*$", text)
        if len(values) != 1:
            raise BenchError(f"run.log prints {len(values)} lines '{label} = number', not one")
        found[label] = number(values[0], label)
        if found[label] < 0:
            raise BenchError(f"run.log reports {label} as {found[label]:g} s")
    analysis = found.pop("Total analysis time (seconds)")
    if analysis <= 0:
        raise BenchError(f"run.log reports an analysis time of {analysis:g} s")
    return sum(found.values()), analysis


def predicted(sizing, corner, vdda):
    """The sizing's bench_settle_ns at this corner and supply in ns, or None where it predicts none."""
    table = sizing.get("predicted")
    if not isinstance(table, dict):
        raise BenchError("the sizing file has no 'predicted' table")
    entries = table.get(corner, [])
    if not isinstance(entries, list):
        raise BenchError(f"the prediction at {corner} is not a list of supply points")
    for entry in entries:
        if isinstance(entry, dict) and abs(float(entry.get("vdda", math.nan)) - vdda) < 1e-6:
            if "bench_settle_ns" not in entry:
                raise BenchError(f"the prediction at {corner}, {vdda:g} V has no bench_settle_ns")
            value = float(entry["bench_settle_ns"])
            if not math.isfinite(value) or value <= 0:
                raise BenchError(f"the prediction of bench_settle_ns at {corner}, {vdda:g} V is {value}, which "
                                 "can't be compared")
            return value
    return None


def lsb_volts(sizing):
    value = sizing.get("lsb_uv")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BenchError(f"the sizing file gives no usable lsb_uv ({value!r})")
    return value * 1e-6


def run(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner, vdd = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_VDD")
    if not corner or not vdd:
        raise BenchError("SIGNOFF_CORNER and SIGNOFF_VDD must be set")
    log = folder / "run.log"
    if not log.is_file():
        raise BenchError(f"{log} is missing")
    text = log.read_text(errors="replace")
    try:
        sizing = json.loads(Path(arguments.sizing).read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{arguments.sizing} is not JSON ({error})") from None
    lsb = lsb_volts(sizing)

    # Read the plan and the waveform
    vdda, vddl = supplies(text)
    cases = plan_cases(text)
    pairs = [tuple(words) for words in log_words(text, "dac_settle_shifter", 2)]
    if not pairs:
        raise BenchError("run.log names no level shifter to time")
    start, end = (value * 1e-9 for value in one_line(text, "dac_settle_conversion", 2))
    required = ["top", *(f"i_{pin}" for pin in CURRENTS), *(case[1] for case in cases),
                *(name for pair in pairs for name in pair)]
    wave = benchpost.read_wave(folder / arguments.wave, required)

    # Time every case and take the worst
    timed = time_cases(wave, cases, lsb, vddl)
    for name in CASES:
        print(f"settle_{name}_ns = {max(entry[0] for entry in timed[name]) * 1e9:.6g}")
    worst = max(CASES, key=lambda name: max(entry[0] for entry in timed[name]))
    settle_ns = max(entry[0] for entry in timed[worst]) * 1e9
    print(f"worst step: {worst}, {settle_ns:.4g} ns")
    print(f"settle_ns = {settle_ns:.6g}")

    # Time the level shifters
    delays = shifter_delays(wave, pairs, vdda, vddl)
    slowest = max(delays, key=delays.get)
    print(f"slowest shifter: {slowest.upper()}, {delays[slowest] * 1e9:.4g} ns")
    print(f"shifter_ns = {delays[slowest] * 1e9:.6g}")

    # Average the supply currents over the full conversion
    averages = average_currents(wave, start, end)
    for pin, current in averages.items():
        print(f"{pin}_ua = {current * 1e6:.6g}")
    print(f"supply_ua = {sum(max(current, 0.0) for current in averages.values()) * 1e6:.6g}")
    netlist, analysis = cpu_seconds(text)
    print(f"netlist_cpu_s = {netlist:.6g}")
    print(f"analysis_cpu_s = {analysis:.6g}")
    print(f"cpu_s = {netlist + analysis:.6g}")

    # Compare with the sizing's prediction
    prediction = predicted(sizing, corner, float(vdd))
    if prediction is None:
        print(f"note: {arguments.sizing} predicts no bench_settle_ns at {corner}, {vdd} V")
        return 0
    print(f"predicted_settle_ns = {prediction:.6g}")
    print(f"prediction_error_pct = {error_pct(settle_ns, prediction):.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jelsa.dacsettle",
                                     description="Time the DAC steps of the dac_settle bench from its waveform.")
    parser.add_argument("--sizing", default="sizing/dac.json")
    parser.add_argument("--wave", default=WAVE)
    arguments = parser.parse_args(argv)
    try:
        return run(arguments)
    except (BenchError, OSError, ValueError) as error:
        print(f"Error: jelsa.dacsettle: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
