"""Bench post-processing tests"""

import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jelsa import benchpost

SIZING = {"predicted": {"tt": {"vdd": 3.3, "noise_uv": 200.0, "tdec_ns": 4.0},
                        "ss_hot": {"vdd": 3.0, "noise_uv": 250.0}}}


def write_run(folder, text, sizing=SIZING):
    (folder / "run.log").write_text(text)
    path = folder / "sizing.json"
    path.write_text(json.dumps(sizing))
    return path


def run(monkeypatch, folder, sizing, figure, corner="tt", vdd="3.3"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    return benchpost.main(["prediction", figure, "--sizing", str(sizing)])


def test_error_matches_hand_calculation(tmp_path, monkeypatch, capsys):
    print("noise 250 uV against a prediction of 200 uV is 25 %")
    sizing = write_run(tmp_path, "noise_uv = 2.5e+02\n")
    assert run(monkeypatch, tmp_path, sizing, "noise_uv") == 0
    assert "prediction_error_pct = 25\n" in capsys.readouterr().out


def test_error_below_prediction_is_positive(tmp_path, monkeypatch, capsys):
    print("a figure 10 % under its prediction gives 10 %, not -10 %")
    sizing = write_run(tmp_path, "tdec_ns = 3.6\n")
    assert run(monkeypatch, tmp_path, sizing, "tdec_ns") == 0
    assert "prediction_error_pct = 10\n" in capsys.readouterr().out


def test_just_past_the_limit():
    print("25.1 % lies past the 25 % limit of the prediction rows")
    assert benchpost.error_pct(250.2, 200.0) > 25
    assert benchpost.error_pct(249.8, 200.0) < 25


def test_last_printed_value_counts(tmp_path, monkeypatch, capsys):
    sizing = write_run(tmp_path, "noise_uv = 1\nnoise_uv = 220\n")
    assert run(monkeypatch, tmp_path, sizing, "noise_uv") == 0
    assert "prediction_error_pct = 10\n" in capsys.readouterr().out


def test_other_supply_has_no_prediction(tmp_path, monkeypatch, capsys):
    print("a run at another supply than the prediction's prints no error figure")
    sizing = write_run(tmp_path, "noise_uv = 220\n")
    assert run(monkeypatch, tmp_path, sizing, "noise_uv", vdd="3.6") == 0
    assert "prediction_error_pct" not in capsys.readouterr().out


@pytest.mark.parametrize("log", ["", "noise_uv = nan\n", "noise_uv = failed\n", "noise = 220\n"])
def test_garbled_log_fails(tmp_path, monkeypatch, log):
    sizing = write_run(tmp_path, log)
    assert run(monkeypatch, tmp_path, sizing, "noise_uv") == 1


def test_missing_log_fails(tmp_path, monkeypatch):
    sizing = write_run(tmp_path, "noise_uv = 220\n")
    (tmp_path / "run.log").unlink()
    assert run(monkeypatch, tmp_path, sizing, "noise_uv") == 1


@pytest.mark.parametrize("sizing", [{}, {"predicted": {"tt": {"vdd": 3.3}}}, {"predicted": {"tt": {"vdd": 3.3, "noise_uv": 0}}}])
def test_incomplete_prediction_fails(tmp_path, monkeypatch, sizing):
    path = write_run(tmp_path, "noise_uv = 220\n", sizing)
    assert run(monkeypatch, tmp_path, path, "noise_uv") == 1


def test_unreadable_sizing_fails(tmp_path, monkeypatch):
    path = write_run(tmp_path, "noise_uv = 220\n")
    path.write_text("{not json")
    assert run(monkeypatch, tmp_path, path, "noise_uv") == 1


def test_missing_corner_environment_fails(tmp_path, monkeypatch):
    path = write_run(tmp_path, "noise_uv = 220\n")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benchpost.main(["prediction", "noise_uv", "--sizing", str(path)]) == 1


def write_ramp(path, charge):
    lines = []
    for step in range(41):
        volts = -0.55 + step * 0.0275
        lines.append(f"{step * 1e-9:.6e} {volts:.6e} {step * 1e-9:.6e} {charge(volts):.9e}")
    path.write_text("\n".join(lines) + "\n")


def test_charge_error_of_a_straight_line_is_zero():
    print("a linear charge of 40 fF gives no departure and a slope of 40 fF")
    worst, slope = benchpost.charge_error([(v / 10, 40e-15 * v / 10) for v in range(-5, 6)])
    assert worst < 1e-24
    assert slope * 1e15 == pytest.approx(40)


def test_charge_error_of_a_cubic_matches_hand_calculation():
    print("q = k v^3 on -1..1: the best line is 0.6 k v, largest departure 0.4 k at the ends")
    points = [(v / 100, 1e-15 * (v / 100) ** 3) for v in range(-100, 101)]
    worst, slope = benchpost.charge_error(points)
    assert slope * 1e15 == pytest.approx(0.6, rel=0.02)
    assert worst * 1e15 == pytest.approx(0.4, rel=0.03)


def test_charge_bench_prints_both_cases(tmp_path, monkeypatch, capsys):
    write_ramp(tmp_path / "sampling_held.txt", lambda v: 60e-15 * v)
    write_ramp(tmp_path / "sampling_on.txt", lambda v: 60e-15 * v + 5e-15 * v ** 3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benchpost.main(["charge"]) == 0
    out = capsys.readouterr().out
    values = dict(line.split(" = ") for line in out.strip().split("\n"))
    assert float(values["charge_error_held_fc"]) < 1e-6
    assert float(values["charge_error_on_fc"]) > 0.1
    assert float(values["cin_held_ff"]) == pytest.approx(60, rel=1e-3)


@pytest.mark.parametrize("text", ["", "1 2 3\n" * 20, "1 2 3 x\n" * 20, "1 2 3 4\n" * 3])
def test_garbled_charge_file_fails(tmp_path, monkeypatch, text):
    write_ramp(tmp_path / "sampling_held.txt", lambda v: 60e-15 * v)
    (tmp_path / "sampling_on.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benchpost.main(["charge"]) == 1


def test_missing_charge_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benchpost.main(["charge"]) == 1


def test_flat_voltage_fails():
    with pytest.raises(benchpost.BenchError):
        benchpost.charge_error([(0.1, 1e-15)] * 12)


@pytest.mark.parametrize("held_ff, on_ff", [(30, 20), (20, 30)])
def test_input_capacitance_is_the_larger_case(tmp_path, monkeypatch, capsys, held_ff, on_ff):
    print("the input capacitance figure is the larger of the two cases, in either order")
    write_ramp(tmp_path / "sampling_held.txt", lambda v: held_ff * 1e-15 * v)
    write_ramp(tmp_path / "sampling_on.txt", lambda v: on_ff * 1e-15 * v)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benchpost.main(["charge"]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n") if " = " in line)
    assert float(values["cin_ff"]) == pytest.approx(30, rel=1e-3)


SAMPLING_DECK = Path(__file__).parent / "cases" / "sampling_caps.sp"
SAMPLING_CAPS = ".param cground=30f cdiff=0"


@pytest.mark.parametrize("cground_ff, cdiff_ff, inside", [
    (30, 0, True),
    (0, 15, True),
    (30.35, 0, False),
    (0, 15.2, False),
])
def test_sampling_deck_reads_the_capacitance_of_one_plate(tmp_path, monkeypatch, capsys, cground_ff, cdiff_ff, inside):
    print(f"{cground_ff} fF from each input to ground and {cdiff_ff} fF across must read "
          f"{'within' if inside else 'outside'} 0.3 fF of 30 fF")

    # Set the capacitors and run the deck on one thread
    text = SAMPLING_DECK.read_text()
    assert SAMPLING_CAPS in text
    deck = tmp_path / SAMPLING_DECK.name
    deck.write_text(text.replace(SAMPLING_CAPS, f".param cground={cground_ff}f cdiff={cdiff_ff}f"))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]

    # Read the figure back
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benchpost.main(["charge"]) == 0
    cin_ff = figures(capsys.readouterr().out)["cin_ff"]
    print(f"cin_ff = {cin_ff:.6g}")
    assert (abs(cin_ff - 30) <= 0.3) == inside


TDEC_CASES = Path(__file__).parent / "cases" / "tdec"

# The cases keep the bench's log as run_log.txt, so that no log file is committed
BENCH_NAMES = {"run_log.txt": "run.log"}


def run_tdec(monkeypatch, folder, case="good"):
    """Run the tdec post on the good synthetic run with the named case's files laid over it."""
    for source in (TDEC_CASES / "good", TDEC_CASES / case):
        for path in source.iterdir():
            shutil.copy(path, folder / BENCH_NAMES.get(path.name, path.name))
    sizing = folder / "sizing.json"
    sizing.write_text(json.dumps(SIZING))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    return benchpost.main(["tdec", "--sizing", str(sizing)])


def figures(out):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", out)}


def test_tdec_good_run_gives_hand_computed_times(tmp_path, monkeypatch, capsys):
    print("the synthetic run's edges lie at whole tenths of a ns after each CLKC edge")
    assert run_tdec(monkeypatch, tmp_path) == 0
    values = figures(capsys.readouterr().out)
    assert values["tdec_after_high_high_latch_ns"] == pytest.approx(2.1)
    assert values["tdec_after_low_low_latch_ns"] == pytest.approx(1.9)
    assert values["tdec_after_sampling_low_ns"] == pytest.approx(3.4)
    assert values["tdec_ns"] == pytest.approx(3.4)
    assert values["shifter_clkc_ns"] == pytest.approx(0.45)
    assert values["shifter_sample_ns"] == pytest.approx(0.6)
    assert values["prediction_error_pct"] == pytest.approx(15)


def test_tdec_reports_the_cost_of_its_timing_run(tmp_path, monkeypatch, capsys):
    print("4.2 s over the synthetic run's span gives the CPU seconds per simulated microsecond")
    assert run_tdec(monkeypatch, tmp_path) == 0
    values = figures(capsys.readouterr().out)
    span_us = float((TDEC_CASES / "good" / "tdec_wave.txt").read_text().split()[-10]) * 1e6
    assert values["timing_cpu_s"] == 4.2 and values["timing_iterations"] == 18000
    assert values["cpu_s_per_us"] == pytest.approx(4.2 / span_us, rel=1e-5, abs=0)


def test_tdec_takes_the_later_output_edge(tmp_path, monkeypatch, capsys):
    print("decision 9 has OUTP later (3.0 against 2.4 ns), decision 7 has OUTN later (2.6 against 2.0 ns)")
    assert run_tdec(monkeypatch, tmp_path) == 0
    values = figures(capsys.readouterr().out)
    assert values["tdec_after_high_low_ns"] == pytest.approx(3.0)
    assert values["tdec_after_low_high_ns"] == pytest.approx(2.6)


@pytest.mark.parametrize("case, says", [
    ("wrong_decision", "wrong decision"),
    ("missing_decision", "missing decision"),
    ("late_decision", "late decision"),
    ("missing_latch", "LY never crosses VDDA/2"),
    ("garbled_wave", "expected 10 numbers"),
    ("missing_column", "no column ly"),
    ("overdrive_off_0p11", "-0.8900 mV from the trip point"),
    ("garbled_search", "garbled line"),
    ("wrong_bound", "moved the wrong bound"),
    ("search_open", "did not close"),
    ("missing_cost", "prints 0 lines 'Transient iterations = number'"),
    ("garbled_cost", "'4.2s' is not a finite number"),
])
def test_tdec_bad_run_fails(tmp_path, monkeypatch, capsys, case, says):
    print(f"the case {case} must fail with '{says}'")
    assert run_tdec(monkeypatch, tmp_path, case) == 1
    assert says in capsys.readouterr().err


def test_tdec_overdrive_just_inside_passes(tmp_path, monkeypatch):
    print("an overdrive 0.09 mV short of 1 mV is inside the 0.1 mV tolerance")
    assert run_tdec(monkeypatch, tmp_path, "overdrive_off_0p09") == 0


@pytest.mark.parametrize("name", ["run.log", "tdec_wave.txt"])
def test_tdec_missing_file_fails(tmp_path, monkeypatch, name):
    for path in (TDEC_CASES / "good").iterdir():
        shutil.copy(path, tmp_path / BENCH_NAMES.get(path.name, path.name))
    (tmp_path / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert benchpost.main(["tdec"]) == 1


@pytest.mark.parametrize("low_end, high_end", [(1, 1), (0, 0)])
def test_search_that_never_decides_both_ways_fails(low_end, high_end):
    print("a search whose every input decides the same way has no bracket")
    levels = {0: (0.0, 1.8), 1: (1.8, 0.0)}
    steps = [(0, -5.0, low_end, *levels[low_end]), (1, 5.0, high_end, *levels[high_end])]
    with pytest.raises(benchpost.BenchError, match="never decided both ways"):
        benchpost.check_search("high", steps, 1.8)


@pytest.mark.parametrize("first, second", [(-0.6, -0.8), (-0.8, -0.6)])
def test_search_with_a_high_below_a_low_fails(first, second):
    print(f"{first} mV and then {second} mV: the lower input decides high and the higher one low")
    high_first = first < second
    steps = [(0, first, int(high_first), *((1.8, 0.0) if high_first else (0.0, 1.8))),
             (1, second, int(not high_first), *((0.0, 1.8) if high_first else (1.8, 0.0)))]
    with pytest.raises(benchpost.BenchError, match="decides"):
        benchpost.check_search("high", steps, 1.8)


def test_search_widened_on_one_side_closes():
    print("both seed inputs decide high, the widened one low, then two inputs close the bracket")
    steps = [(0, -0.65, 1, 1.8, 0.0), (1, -0.55, 1, 1.8, 0.0), (2, -1.1, 0, 0.0, 1.8),
             (3, -0.704, 0, 0.0, 1.8), (4, -0.696, 1, 1.8, 0.0)]
    assert benchpost.check_search("low", steps, 1.8) == pytest.approx(-0.7, abs=1e-9)


def search_steps_with(inputs, trip=-0.7):
    """Search steps of an ideal comparator at the given inputs, after the bracket ends."""
    steps = [(0, -5.0, 0, 0.0, 1.8), (1, 5.0, 1, 1.8, 0.0)]
    for step, value in enumerate(inputs, 2):
        high = value > trip
        steps.append((step, value, int(high), 1.8 if high else 0.0, 0.0 if high else 1.8))
    return steps


@pytest.mark.parametrize("inside_mv, passes", [(0.000002, True), (0.0000005, False), (0.0, False)])
def test_search_input_must_lie_inside_its_bracket(inside_mv, passes):
    print(f"an input {inside_mv} mV inside the bracket against the 0.000001 mV tolerance")
    steps = search_steps_with([-0.9, -0.6, -0.705, -0.6955, -0.705 + inside_mv])
    if passes:
        assert benchpost.check_search("high", steps, 1.8) == pytest.approx(-0.70025 + inside_mv / 2, abs=1e-9)
    else:
        with pytest.raises(benchpost.BenchError, match="outside the bracket"):
            benchpost.check_search("high", steps, 1.8)


@pytest.mark.parametrize("width_mv, passes", [(0.0100, True), (0.0101, False)])
def test_search_closes_at_the_memory_resolution(width_mv, passes):
    print(f"a last bracket {width_mv} mV wide against the 0.01 mV that the memory row needs")
    steps = search_steps_with([-0.9, -0.6, -0.705, -0.705 + width_mv])
    if passes:
        assert benchpost.check_search("high", steps, 1.8) == pytest.approx(-0.705 + width_mv / 2, abs=1e-9)
    else:
        with pytest.raises(benchpost.BenchError, match="did not close"):
            benchpost.check_search("high", steps, 1.8)


def test_search_keeps_the_lowest_high_before_the_bracket_closes():
    print("-0.65 and -0.55 mV both decide high, so -0.6 mV after a low at -1.1 mV lies outside the bracket")
    steps = [(0, -0.65, 1, 1.8, 0.0), (1, -0.55, 1, 1.8, 0.0), (2, -1.1, 0, 0.0, 1.8), (3, -0.6, 1, 1.8, 0.0)]
    with pytest.raises(benchpost.BenchError, match="outside the bracket from -1.1 mV to -0.65 mV"):
        benchpost.check_search("low", steps, 1.8)


@pytest.mark.parametrize("count, fits", [(9, False), (10, True)])
def test_charge_needs_ten_rows(tmp_path, count, fits):
    print(f"{count} rows of a ramp {'fit' if fits else 'are too few to fit'}")
    path = tmp_path / "ramp.txt"
    path.write_text("".join(f"{step}e-9 {step * 0.1:.3f} {step}e-9 {step * 4e-15:.3e}\n" for step in range(count)))
    if fits:
        assert len(benchpost.read_columns(path, 4)) == count
    else:
        with pytest.raises(benchpost.BenchError, match="too few"):
            benchpost.read_columns(path, 4)
