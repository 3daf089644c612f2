"""Decision noise fit tests"""

import math
import time
from statistics import NormalDist

import numpy
import pytest

from jelsa import noisefit

VDDA = 3.3
VDDL = 1.8
PERIOD = 35e-9
FIRST_RISE = 5e-9
COLUMNS = "time clkc outp outn lx ly vin"
FIGURES = ("static_decisions_low", "static_ones_low", "static_decisions_high", "static_ones_high", "decision_trip_uv",
           "decision_sigma_uv", "decision_sigma_error_uv", "decision_sigma_error_pct", "static_ratio",
           "static_ratio_error")


def expected_ones(levels, trip, sigma, totals):
    return [round(total * 0.5 * (1 + math.erf((level - trip) / sigma / math.sqrt(2)))) for level, total in zip(levels, totals)]


def closed_form(low, high, ones_low, ones_high, total):
    """Trip point and sigma that pass the probit curve exactly through two observed fractions."""
    z_low, z_high = (NormalDist().inv_cdf(ones / total) for ones in (ones_low, ones_high))
    sigma = (high - low) / (z_high - z_low)
    return low - sigma * z_low, sigma


# Synthetic static waveforms
def window_rows(begin, level, decision, latch=True, outputs=None, finished=True):
    """Rows of one 35 ns window whose CLKC rises at begin + 0.05 ns and falls at begin + 20.05 ns."""
    outp, outn = outputs if outputs is not None else ((VDDL, 0.0) if decision else (0.0, VDDL))
    lx, ly = ((VDDA, 0.0) if decision else (0.0, VDDA)) if latch else (0.0, 0.0)
    rows = [(0, 0, 0, 0, 0, 0), (0.1e-9, VDDL, 0, 0, 0, 0), (1e-9, VDDL, 0, 0, 0, 0), (2e-9, VDDL, outp, outn, lx, ly),
            (20e-9, VDDL, outp, outn, lx, ly)]
    if finished:
        rows += [(20.1e-9, 0, outp, outn, lx, ly), (21e-9, 0, 0, 0, 0, 0), (27e-9, 0, 0, 0, 0, 0)]
    return [(begin + offset, clock, p, n, x, y, level) for offset, clock, p, n, x, y in rows]


def wave_rows(windows, faults=None, finished=True):
    """Rows of a waveform with one window per (level, decision), and window options by index from 0."""
    faults = faults or {}
    rows = [(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, windows[0][0])]
    for index, (level, decision) in enumerate(windows):
        last = index == len(windows) - 1
        rows += window_rows(FIRST_RISE + index * PERIOD, level, decision, finished=finished or not last,
                            **faults.get(index, {}))
    return rows


def write_wave(path, rows, header=COLUMNS):
    lines = [header] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def wave_of(rows):
    table = numpy.array(rows, dtype=float)
    return {name: table[:, index] for index, name in enumerate(COLUMNS.split())}


def alternating(low, high, ones_low, ones_high, count, high_first=False):
    """(level, decision) of count windows at each level, taken in turn."""
    windows = []
    for index in range(count):
        pair = [(low, int(index < ones_low)), (high, int(index < ones_high))]
        windows += pair[::-1] if high_first else pair
    return windows


def write_log(path, noise_uv, low, high, vdda=VDDA, vddl=VDDL):
    figures = {"static_noise_uv": noise_uv, "static_vdda": vdda, "static_vddl": vddl,
               "static_level_low_uv": low * 1e6, "static_level_high_uv": high * 1e6}
    path.write_text("".join(f"{name} = {value:e}\n" for name, value in figures.items()))
    return path


def run_main(folder, capsys):
    code = noisefit.main(["--log", str(folder / "static.log"), "--wave", str(folder / "static_wave.txt")])
    captured = capsys.readouterr()
    printed = {}
    for line in captured.out.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            printed[name] = float(value)
    return code, printed, captured.err


def static_case(folder, noise_uv, low, high, ones_low, ones_high, count=130, high_first=False):
    write_log(folder / "static.log", noise_uv, low, high)
    write_wave(folder / "static_wave.txt", wave_rows(alternating(low, high, ones_low, ones_high, count, high_first)))


# Fit
def test_fit_recovers_a_known_sigma():
    print("exact probit counts at 2000 decisions a level give back sigma 200 uV and trip 50 uV")
    levels = [-250e-6, -50e-6, 150e-6, 350e-6]
    ones = expected_ones(levels, 50e-6, 200e-6, [2000] * 4)
    trip, sigma = noisefit.fit(levels, ones, [2000] * 4)
    assert sigma * 1e6 == pytest.approx(200, rel=0.02)
    assert trip * 1e6 == pytest.approx(50, abs=5)


def test_fit_of_two_levels_passes_through_both_fractions():
    print("8 and 122 ones of 130 at -314 and +314 uV: the fit matches the closed form to 1 nV")
    trip, sigma = noisefit.fit([-314e-6, 314e-6], [8, 122], [130, 130])
    expected_trip, expected_sigma = closed_form(-314e-6, 314e-6, 8, 122, 130)
    assert sigma * 1e6 == pytest.approx(expected_sigma * 1e6, abs=1e-3)
    assert trip * 1e6 == pytest.approx(expected_trip * 1e6, abs=1e-3)


def test_fit_does_not_depend_on_level_order():
    levels = [-300e-6, -100e-6, 100e-6, 300e-6]
    ones = expected_ones(levels, 0, 180e-6, [400] * 4)
    forward = noisefit.fit(levels, ones, [400] * 4)
    backward = noisefit.fit(levels[::-1], ones[::-1], [400] * 4)
    assert numpy.array(forward) * 1e6 == pytest.approx(numpy.array(backward) * 1e6, abs=1e-3)


def test_fit_of_drawn_decisions_is_near_the_truth():
    print("400 random decisions at four levels: the fitted sigma lies within 20 % of 250 uV")
    generator = numpy.random.default_rng(7)
    levels = [-375e-6, -125e-6, 125e-6, 375e-6]
    ones = [int((generator.normal(0, 250e-6, 400) < level).sum()) for level in levels]
    _, sigma = noisefit.fit(levels, ones, [400] * 4)
    assert sigma * 1e6 == pytest.approx(250, rel=0.2)


def wide_counts(ratio, total=100000):
    """Ones at two levels 100 uV apart whose closed-form sigma is near ratio times the span."""
    high = round(total * NormalDist().cdf(0.5 / ratio))
    return [total - high, high]


@pytest.mark.parametrize("ratio, fails", [(5.02, True), (4.98, False)])
def test_sigma_near_five_spans(ratio, fails):
    ones = wide_counts(ratio)
    _, expected = closed_form(0, 100e-6, *ones, 100000)
    print(f"two levels 100 uV apart with {ones} ones of 100000 fit a sigma of {expected / 100e-6:.4f} spans")
    assert (expected > 5 * 100e-6) == fails
    if fails:
        with pytest.raises(noisefit.FitError, match="outside what the levels can resolve"):
            noisefit.fit([0, 100e-6], ones, [100000] * 2)
    else:
        _, sigma = noisefit.fit([0, 100e-6], ones, [100000] * 2)
        assert sigma * 1e6 == pytest.approx(expected * 1e6, abs=1e-3)


@pytest.mark.parametrize("ratio, fails", [(0.99, True), (1.01, False)])
def test_sigma_near_a_five_hundredth_of_the_span(ratio, fails):
    # Place the levels evenly round 500 uV, the middle of the search grid, because the grid's first pass
    # can't find a trip point whose transition falls between its 75 uV steps
    step = ratio * 1e-3 / 500 * 2 * NormalDist().inv_cdf(0.7)
    levels, ones = [0, 500e-6 - step / 2, 500e-6 + step / 2, 1e-3], [0, 30000, 70000, 100000]
    _, expected = closed_form(levels[1], levels[2], 30000, 70000, 100000)
    print(f"levels 0, 500 -+ {step / 2 * 1e6:.4f} and 1000 uV fit a sigma of {expected / 1e-3 * 500:.4f} / 500 of the span")
    assert (expected < 1e-3 / 500) == fails
    if fails:
        with pytest.raises(noisefit.FitError, match="outside what the levels can resolve"):
            noisefit.fit(levels, ones, [100000] * 4)
    else:
        _, sigma = noisefit.fit(levels, ones, [100000] * 4)
        assert sigma * 1e6 == pytest.approx(expected * 1e6, abs=1e-4)


@pytest.mark.parametrize("ones", [[0, 0, 0, 0], [400, 400, 400, 400], [0, 0, 400, 400]])
def test_undecided_or_step_counts_fail(ones):
    with pytest.raises(noisefit.FitError):
        noisefit.fit([-3e-4, -1e-4, 1e-4, 3e-4], ones, [400] * 4)


@pytest.mark.parametrize("levels, ones, totals", [
    ([1e-4], [100], [400]),
    ([0, 1e-4], [100, 300], [400]),
    ([0, 1e-4], [100, 100], [400, 400]),
    ([0, 1e-4, 2e-4], [100, 500, 300], [400, 400, 400]),
    ([0, 1e-4, 1e-4], [100, 200, 300], [400, 400, 400]),
    ([0, 1e-4, 2e-4], [100, 200.5, 300], [400, 400, 400]),
])
def test_malformed_counts_fail(levels, ones, totals):
    with pytest.raises(noisefit.FitError):
        noisefit.fit(levels, ones, totals)


# Sigma error
def test_sigma_error_by_hand():
    z = 1.57
    density = math.exp(-z * z / 2) / math.sqrt(2 * math.pi)
    probability = NormalDist().cdf(z)
    information = density ** 2 * z ** 2 / (probability * (1 - probability))
    print(f"phi(1.57) = {density:.5f}, p = {probability:.5f}, information per decision {information:.4f} / sigma^2")
    assert density == pytest.approx(0.11632, abs=1e-5)
    assert probability == pytest.approx(0.94179, abs=1e-5)
    assert information == pytest.approx(0.6084, abs=1e-4)
    assert 1 / math.sqrt(information * 260) == pytest.approx(0.0795, abs=1e-4)

    # The levels sit evenly round the trip point, so the trip and sigma information do not mix
    trip_error, sigma_error = noisefit.sigma_error([30e-6 - 314e-6, 30e-6 + 314e-6], [130, 130], 30e-6, 200e-6)
    assert sigma_error / 200e-6 == pytest.approx(0.0795, abs=1e-4)
    assert trip_error * 1e6 == pytest.approx(200 / math.sqrt(260 * density ** 2 / (probability * (1 - probability))), abs=1e-6)


def test_sigma_error_matches_the_spread_of_drawn_experiments():
    sigma, trip, count = 200e-6, 30e-6, 300
    levels = [trip - 1.57 * sigma, trip + 1.57 * sigma]
    _, expected = noisefit.sigma_error(levels, [130, 130], trip, sigma)
    generator = numpy.random.default_rng(2024)
    started = time.monotonic()
    fitted, unanimous = [], 0
    for _ in range(count):
        ones = [int((level + generator.normal(0, sigma, 130) > trip).sum()) for level in levels]
        # Leave out a draw in which one level decided unanimously, since its fit has no finite sigma
        if any(value in (0, 130) for value in ones):
            unanimous += 1
            continue
        fitted.append(noisefit.fit(levels, ones, [130, 130])[1])
    spread = float(numpy.std(fitted, ddof=1))
    print(f"{count} experiments ({unanimous} unanimous, left out) in {time.monotonic() - started:.1f} s: "
          f"spread {spread * 1e6:.2f} uV against a sigma error of {expected * 1e6:.2f} uV")
    assert unanimous < count / 50
    assert spread * 1e6 == pytest.approx(expected * 1e6, rel=0.2)


def test_sigma_error_needs_two_resolved_levels():
    with pytest.raises(noisefit.FitError):
        noisefit.sigma_error([100e-6, 100e-6], [130, 130], 0, 200e-6)
    with pytest.raises(noisefit.FitError):
        noisefit.sigma_error([-100e-6, 100e-6], [130, 130], 0, 0)


# Window decisions
def test_clean_two_window_wave(tmp_path):
    print("a low window deciding 0, then a high window deciding 1")
    path = write_wave(tmp_path / "static_wave.txt", wave_rows([(-314e-6, 0), (314e-6, 1)]))
    decisions = noisefit.window_decisions(noisefit.read_wave(path), VDDA, VDDL)
    assert [decision for _, decision in decisions] == [0, 1]
    assert [level * 1e6 for level, _ in decisions] == pytest.approx([-314, 314], abs=1e-6)


def test_decision_is_read_where_clkc_falls():
    print("outputs that swap after CLKC falls do not change the decision")
    rows = wave_rows([(-314e-6, 0), (314e-6, 1)])
    rows.insert(-2, (rows[-3][0] + 0.2e-9, 0.0, 0.0, VDDL, VDDA, 0.0, 314e-6))
    decisions = noisefit.window_decisions(wave_of(rows), VDDA, VDDL)
    assert [decision for _, decision in decisions] == [0, 1]


@pytest.mark.parametrize("faults, finished, message", [
    ({1: {"latch": False}}, True, "window 2 at 40.050 ns has no latch crossing"),
    ({0: {"outputs": (VDDL, VDDL)}}, True, "window 1 at 5.050 ns ends with OUTP at 1.800 V and OUTN at 1.800 V"),
    ({1: {"outputs": (0.0, 0.0)}}, True, "window 2 at 40.050 ns ends with OUTP at 0.000 V"),
    ({}, False, "window 2 at 40.050 ns does not end"),
])
def test_faulty_windows_fail(faults, finished, message):
    rows = wave_rows([(-314e-6, 0), (314e-6, 1)], faults, finished)
    with pytest.raises(noisefit.FitError, match=message):
        noisefit.window_decisions(wave_of(rows), VDDA, VDDL)


def test_no_complete_window_fails():
    rows = [row for row in wave_rows([(-314e-6, 0)]) if row[1] == 0]
    with pytest.raises(noisefit.FitError, match="no complete evaluate window"):
        noisefit.window_decisions(wave_of(rows), VDDA, VDDL)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:4] + ["5.1e-9 1.8 0 0 0 x -3.14e-4"] + lines[4:], "expected 7 numbers"),
    (lambda lines: lines[:4] + ["5.1e-9 1.8 0 0 0 0"] + lines[4:], "expected 7 numbers"),
    (lambda lines: [lines[0].replace(" ly", "")] + [line.rsplit(" ", 2)[0] + " " + line.rsplit(" ", 1)[1]
                                                   for line in lines[1:]], "no column ly"),
    (lambda lines: [], "is empty"),
])
def test_garbled_wave_fails(tmp_path, edit, message):
    path = write_wave(tmp_path / "static_wave.txt", wave_rows([(-314e-6, 0), (314e-6, 1)]))
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(noisefit.FitError, match=message):
        noisefit.read_wave(path)


def test_unequal_columns_fail():
    wave = wave_of(wave_rows([(-314e-6, 0), (314e-6, 1)]))
    wave["vin"] = wave["vin"][:-1]
    with pytest.raises(noisefit.FitError, match="differ in length"):
        noisefit.window_decisions(wave, VDDA, VDDL)


def test_missing_column_fails():
    wave = wave_of(wave_rows([(-314e-6, 0), (314e-6, 1)]))
    del wave["lx"]
    with pytest.raises(noisefit.FitError, match="no column lx"):
        noisefit.window_decisions(wave, VDDA, VDDL)


# Level counts
def test_levels_in_either_order_count_the_same():
    counts = []
    for high_first in (False, True):
        windows = alternating(-314e-6, 314e-6, 9, 121, 20, high_first)
        decisions = noisefit.window_decisions(wave_of(wave_rows(windows)), VDDA, VDDL)
        assert decisions[0][0] > 0 if high_first else decisions[0][0] < 0
        counts.append(noisefit.count_levels(decisions, -314e-6, 314e-6))
    print(f"low window first {counts[0][1:]}, high window first {counts[1][1:]}")
    assert counts[0] == counts[1]
    assert counts[0][1:] == ([9, 20], [20, 20])


@pytest.mark.parametrize("offset, fails", [(0.9e-6, False), (1.1e-6, True)])
def test_level_tolerance(offset, fails):
    decisions = [(-314e-6, 0), (314e-6 + offset, 1), (314e-6, 1)]
    if fails:
        with pytest.raises(noisefit.FitError, match="window 2 sees 315.100 uV"):
            noisefit.count_levels(decisions, -314e-6, 314e-6)
    else:
        assert noisefit.count_levels(decisions, -314e-6, 314e-6)[1:] == ([0, 2], [1, 2])


def test_both_levels_need_decisions():
    with pytest.raises(noisefit.FitError, match="no window sits at the high level"):
        noisefit.count_levels([(-314e-6, 0), (-314e-6, 1)], -314e-6, 314e-6)


# Command
def test_main_prints_every_figure(tmp_path, capsys):
    low, high = -284e-6, 344e-6
    static_case(tmp_path, 160, low, high, 8, 122)
    code, printed, error = run_main(tmp_path, capsys)
    trip, sigma = closed_form(low, high, 8, 122, 130)
    _, uncertainty = noisefit.sigma_error([low, high], [130, 130], trip, sigma)
    print(f"decision sigma {printed['decision_sigma_uv']} uV, trip {printed['decision_trip_uv']} uV")
    assert code == 0 and error == ""
    assert tuple(printed) == FIGURES
    assert [printed[name] for name in FIGURES[:4]] == [130, 8, 130, 122]
    assert printed["decision_trip_uv"] == pytest.approx(trip * 1e6, abs=1e-3)
    assert printed["decision_sigma_uv"] == pytest.approx(sigma * 1e6, abs=1e-3)
    assert printed["decision_sigma_error_uv"] == pytest.approx(uncertainty * 1e6, abs=1e-3)
    assert printed["decision_sigma_error_pct"] == pytest.approx(uncertainty / sigma * 100, abs=1e-4)
    assert printed["static_ratio"] == pytest.approx(sigma * 1e6 / 160, abs=1e-5)
    assert printed["static_ratio_error"] == pytest.approx(uncertainty * 1e6 / 160, abs=1e-5)


def test_main_reads_signoff_dir_by_default(tmp_path, capsys, monkeypatch):
    static_case(tmp_path, 160, -314e-6, 314e-6, 8, 122)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noisefit.main([]) == 0
    assert "static_ratio = " in capsys.readouterr().out


@pytest.mark.parametrize("target, low, high", [(1.255, 1.25, 1.26), (0.795, 0.79, 0.8)])
def test_ratio_near_the_limits(tmp_path, capsys, target, low, high):
    trip, sigma = closed_form(-314e-6, 314e-6, 8, 122, 130)
    noise_uv = sigma * 1e6 / target
    print(f"sigma {sigma * 1e6:.2f} uV over a .noise figure of {noise_uv:.2f} uV")
    static_case(tmp_path, noise_uv, -314e-6, 314e-6, 8, 122)
    code, printed, _ = run_main(tmp_path, capsys)
    assert code == 0
    assert low < printed["static_ratio"] < high


def test_sigma_just_past_350_uv(tmp_path, capsys):
    half_span = 351e-6 * NormalDist().inv_cdf(122 / 130)
    static_case(tmp_path, 300, 20e-6 - half_span, 20e-6 + half_span, 8, 122)
    code, printed, _ = run_main(tmp_path, capsys)
    print(f"decision sigma {printed.get('decision_sigma_uv')} uV")
    assert code == 0
    assert 350 < printed["decision_sigma_uv"] < 352


def failing_log(text):
    return lambda folder: (folder / "static.log").write_text(text)


def failing_wave(rows):
    return lambda folder: write_wave(folder / "static_wave.txt", rows)


GOOD_LOG = ("static_noise_uv = 1.600000e+02\nstatic_level_low_uv = -3.140000e+02\nstatic_level_high_uv = 3.140000e+02\n"
            "static_vdda = 3.300000e+00\nstatic_vddl = 1.800000e+00\n")


@pytest.mark.parametrize("spoil", [
    failing_log(""),
    failing_log(GOOD_LOG.replace("static_noise_uv", "noise_uv")),
    failing_log(GOOD_LOG.replace("1.600000e+02", "nan")),
    failing_log(GOOD_LOG.replace("1.600000e+02", "-1.600000e+02")),
    failing_log(GOOD_LOG.replace("-3.140000e+02", "x")),
    failing_log(GOOD_LOG.replace("static_vddl = 1.800000e+00\n", "")),
    failing_log(GOOD_LOG.replace("-3.140000e+02", "-3.170000e+02")),
    failing_log(GOOD_LOG.replace("-3.140000e+02", "3.140000e+02")),
    lambda folder: (folder / "static.log").unlink(),
    lambda folder: (folder / "static_wave.txt").unlink(),
    failing_wave(wave_rows(alternating(-314e-6, 314e-6, 8, 122, 130), {7: {"latch": False}})),
    failing_wave(wave_rows(alternating(-314e-6, 314e-6, 8, 122, 130), finished=False)),
    failing_wave(wave_rows(alternating(-314e-6, 314e-6, 0, 130, 130))),
])
def test_main_failures_print_no_figures(tmp_path, capsys, spoil):
    static_case(tmp_path, 160, -314e-6, 314e-6, 8, 122)
    spoil(tmp_path)
    code, printed, error = run_main(tmp_path, capsys)
    print(f"refused with: {error.strip()}")
    assert code == 1
    assert error.startswith("Error: noise-fit: ")
    assert printed == {}
