"""Decision noise fit tests"""

import math

import numpy
import pytest

from jelsa import noisefit


def expected_ones(levels, trip, sigma, totals):
    return [round(total * 0.5 * (1 + math.erf((level - trip) / sigma / math.sqrt(2)))) for level, total in zip(levels, totals)]


def test_fit_recovers_a_known_sigma():
    print("exact probit counts at 2000 decisions a level give back sigma 200 uV and trip 50 uV")
    levels = [-250e-6, -50e-6, 150e-6, 350e-6]
    ones = expected_ones(levels, 50e-6, 200e-6, [2000] * 4)
    trip, sigma = noisefit.fit(levels, ones, [2000] * 4)
    assert sigma == pytest.approx(200e-6, rel=0.02)
    assert trip == pytest.approx(50e-6, abs=5e-6)


def test_fit_does_not_depend_on_level_order():
    levels = [-300e-6, -100e-6, 100e-6, 300e-6]
    ones = expected_ones(levels, 0, 180e-6, [400] * 4)
    forward = noisefit.fit(levels, ones, [400] * 4)
    backward = noisefit.fit(levels[::-1], ones[::-1], [400] * 4)
    assert forward == pytest.approx(backward, rel=1e-3, abs=1e-9)


def test_fit_of_drawn_decisions_is_near_the_truth():
    print("400 random decisions at four levels: the fitted sigma lies within 20 % of 250 uV")
    generator = numpy.random.default_rng(7)
    levels = [-375e-6, -125e-6, 125e-6, 375e-6]
    ones = [int((generator.normal(0, 250e-6, 400) < level).sum()) for level in levels]
    _, sigma = noisefit.fit(levels, ones, [400] * 4)
    assert sigma == pytest.approx(250e-6, rel=0.2)


def test_ratio_just_past_the_limit(tmp_path):
    print("sigma 1.26 times the .noise figure prints a ratio past the 1.25 limit")
    levels = [-300e-6, -100e-6, 100e-6, 300e-6]
    ones = expected_ones(levels, 0, 252e-6, [4000] * 4)
    lines = ["noise_uv = 200"]
    for index, (level, count) in enumerate(zip(levels, ones)):
        lines += [f"static_level{index} = {level}", f"static_ones{index} = {count}", f"static_decisions{index} = 4000"]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    ratio = run_main(tmp_path)
    assert 1.25 < ratio < 1.28


def run_main(folder):
    import io
    import contextlib
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        assert noisefit.main([str(folder / "run.log")]) == 0
    return float(out.getvalue().split("static_ratio = ")[1])


@pytest.mark.parametrize("ones", [[0, 0, 0, 0], [400, 400, 400, 400], [0, 0, 400, 400]])
def test_undecided_or_step_counts_fail(ones):
    with pytest.raises(noisefit.FitError):
        noisefit.fit([-3e-4, -1e-4, 1e-4, 3e-4], ones, [400] * 4)


@pytest.mark.parametrize("levels, ones, totals", [
    ([0, 1e-4], [100, 300], [400, 400]),
    ([0, 1e-4, 2e-4], [100, 500, 300], [400, 400, 400]),
    ([0, 1e-4, 1e-4], [100, 200, 300], [400, 400, 400]),
    ([0, 1e-4, 2e-4], [100, 200.5, 300], [400, 400, 400]),
])
def test_malformed_counts_fail(levels, ones, totals):
    with pytest.raises(noisefit.FitError):
        noisefit.fit(levels, ones, totals)


@pytest.mark.parametrize("text", ["", "noise_uv = 200\n", "noise_uv = 200\nstatic_level0 = 1e-4\nstatic_ones0 = 3\n",
                                  "noise_uv = nan\nstatic_level0 = 1\nstatic_ones0 = 1\nstatic_decisions0 = 2\n",
                                  "static_level0 = x\nstatic_ones0 = 1\nstatic_decisions0 = 2\n"])
def test_garbled_log_fails(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    assert noisefit.main([str(tmp_path / "run.log")]) == 1


def test_missing_log_fails(tmp_path):
    assert noisefit.main([str(tmp_path / "run.log")]) == 1
