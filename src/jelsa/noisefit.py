"""Decision noise fit"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy
from scipy import optimize, stats

from jelsa import benchpost
from jelsa.benchpost import crossings, first_crossing

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STATIC_COLUMNS = ("time", "clkc", "outp", "outn", "lx", "ly", "vin")
LEVEL_TOLERANCE = 1e-6


class FitError(Exception):
    pass


def negative_log_likelihood(point, levels, ones, totals):
    """The probit model's negative log-likelihood and its gradient in the trip point and the log of sigma."""
    trip, log_sigma = point

    # Give the line search an infinite cost where it steps so far that the tails overflow
    with numpy.errstate(all="ignore"):
        z = (levels - trip) / math.exp(min(log_sigma, 700))
        below, above, density = stats.norm.logcdf(z), stats.norm.logsf(z), stats.norm.logpdf(z)
        slope = ones * numpy.exp(density - below) - (totals - ones) * numpy.exp(density - above)
        gradient = numpy.array([(slope / math.exp(log_sigma)).sum(), (slope * z).sum()])
        cost = -(ones * below + (totals - ones) * above).sum()
    if not (math.isfinite(cost) and numpy.all(numpy.isfinite(gradient))):
        return math.inf, numpy.zeros(2)
    return cost, gradient


def fit(levels, ones, totals):
    """Trip point and sigma of a probit fit to the decisions at each DC level, by maximum likelihood."""
    levels, ones, totals = (numpy.asarray(values, dtype=float) for values in (levels, ones, totals))
    if not (len(levels) == len(ones) == len(totals)) or len(levels) < 2:
        raise FitError("a fit needs two or more levels, each with its count of ones and decisions")
    if numpy.any(totals < 1) or numpy.any(ones < 0) or numpy.any(ones > totals) or numpy.any(ones != numpy.round(ones)):
        raise FitError("each level needs whole counts with 0 <= ones <= decisions")
    if len(set(levels)) != len(levels):
        raise FitError("two levels are the same")
    fractions = ones / totals
    if numpy.all(fractions == fractions[0]) or not numpy.any((fractions > 0) & (fractions < 1)):
        raise FitError("no level gave both decisions, so the noise is undecided")
    centre, span = levels.mean(), levels.max() - levels.min()

    # Maximise the likelihood in units of the span, from sigma at half of it
    result = optimize.minimize(negative_log_likelihood, [0.0, math.log(0.5)], args=((levels - centre) / span, ones, totals),
                               jac=True, method="BFGS", options={"gtol": 1e-8, "maxiter": 400})
    trip, sigma = float(centre + result.x[0] * span), float(math.exp(result.x[1]) * span)
    if sigma > 5 * span or sigma < span / 500:
        raise FitError(f"the fitted sigma {sigma:.3g} V lies outside what the levels can resolve")
    # Take the optimum by its gradient, since BFGS can stop on rounding once the gradient is at that level
    if not numpy.abs(result.jac).max() <= 1e-6 * totals.sum():
        raise FitError(f"the probit fit did not converge: {result.message}")
    return trip, sigma


def sigma_error(levels, totals, trip, sigma):
    """Standard errors of the trip point and of sigma, from the expected information of the probit model at the fit."""
    levels, totals = (numpy.asarray(values, dtype=float) for values in (levels, totals))
    if len(levels) != len(totals) or numpy.any(totals < 1):
        raise FitError("each level needs its count of decisions")
    if not (math.isfinite(trip) and math.isfinite(sigma) and sigma > 0):
        raise FitError(f"no error can be given for a trip point of {trip} V and a sigma of {sigma} V")
    z = (levels - trip) / sigma

    # Take both tails from erfc to keep either from rounding to zero far from the trip point
    below = numpy.array([0.5 * math.erfc(-value / math.sqrt(2)) for value in z])
    above = numpy.array([0.5 * math.erfc(value / math.sqrt(2)) for value in z])
    density = numpy.exp(-z * z / 2) / math.sqrt(2 * math.pi)

    # Weigh each level by its decisions
    spread = below * above
    weight = numpy.divide(totals * density ** 2, spread, out=numpy.zeros_like(spread), where=spread > 0)

    # Invert the information of (trip, sigma)
    information = numpy.array([[weight.sum(), (weight * z).sum()], [(weight * z).sum(), (weight * z * z).sum()]]) / sigma ** 2
    determinant = information[0, 0] * information[1, 1] - information[0, 1] ** 2
    if not determinant > 1e-9 * information[0, 0] * information[1, 1]:
        raise FitError("the levels do not resolve the trip point and sigma apart")
    return math.sqrt(information[1, 1] / determinant), math.sqrt(information[0, 0] / determinant)


def read_wave(path):
    """Columns of the static case's wrdata file as arrays."""
    try:
        columns = benchpost.read_wave(path, STATIC_COLUMNS)
    except (benchpost.BenchError, OSError) as error:
        raise FitError(str(error)) from None
    return {name: numpy.array(values, dtype=float) for name, values in columns.items()}


def window_decisions(wave, vdda, vddl):
    """(input level, decision) of every evaluate window, the decision read where CLKC falls."""
    # Check the columns
    missing = [name for name in STATIC_COLUMNS if name not in wave]
    if missing:
        raise FitError(f"the waveform has no column {', '.join(missing)}")
    try:
        columns = {name: numpy.asarray(wave[name], dtype=float) for name in STATIC_COLUMNS}
    except (TypeError, ValueError) as error:
        raise FitError(f"the waveform holds a value that is not a number ({error})") from None
    if len({column.shape for column in columns.values()}) != 1 or columns["time"].ndim != 1:
        raise FitError("the waveform's columns differ in length")
    if not all(numpy.all(numpy.isfinite(column)) for column in columns.values()):
        raise FitError("the waveform holds a value that is not finite")
    if not (vdda > 0 and vddl > 0):
        raise FitError(f"the supplies read {vdda} V and {vddl} V")
    times = columns["time"]
    if len(times) < 2 or numpy.any(numpy.diff(times) <= 0):
        raise FitError("the time column does not rise row by row")

    # Pass plain lists, which the crossing search walks about five times faster than arrays
    listed = {name: column.tolist() for name, column in columns.items()}
    times = listed["time"]
    half = vddl / 2
    decisions = []
    for index, rise in enumerate(crossings(times, listed["clkc"], half, True), 1):
        where = f"window {index} at {rise * 1e9:.3f} ns"
        fall = first_crossing(times, listed["clkc"], half, False, rise, math.inf)
        if fall is None:
            raise FitError(f"{where} does not end before the waveform does")

        # Refuse a window whose latch never fired, since its outputs would still hold the last decision
        if all(first_crossing(times, listed[node], vdda / 2, True, rise, fall) is None for node in ("lx", "ly")):
            raise FitError(f"{where} has no latch crossing, as neither LX nor LY rises through VDDA/2")

        # Read the decision where CLKC falls
        outp, outn = (float(numpy.interp(fall, columns["time"], columns[name])) for name in ("outp", "outn"))
        if outp > half > outn:
            decision = 1
        elif outn > half > outp:
            decision = 0
        else:
            raise FitError(f"{where} ends with OUTP at {outp:.3f} V and OUTN at {outn:.3f} V, not on opposite sides of VDDL/2")
        decisions.append((float(numpy.interp(rise, columns["time"], columns["vin"])), decision))
    if not decisions:
        raise FitError("the waveform holds no complete evaluate window")
    return decisions


def count_levels(decisions, low, high, tolerance=LEVEL_TOLERANCE):
    """Levels, ones and decisions at the low and the high input level, for the fit."""
    if not high - low > 2 * tolerance:
        raise FitError(f"the high level {high * 1e6:.3f} uV must lie more than {2 * tolerance * 1e6:.3g} uV "
                       f"above the low level {low * 1e6:.3f} uV")

    # Sort each decision to its level
    ones, totals = [0, 0], [0, 0]
    for index, (level, decision) in enumerate(decisions, 1):
        if abs(level - low) <= tolerance:
            side = 0
        elif abs(level - high) <= tolerance:
            side = 1
        else:
            raise FitError(f"window {index} sees {level * 1e6:.3f} uV, more than {tolerance * 1e6:.3g} uV "
                           f"from both {low * 1e6:.3f} and {high * 1e6:.3f} uV")
        if decision not in (0, 1):
            raise FitError(f"window {index} holds the decision {decision}, not 0 or 1")
        ones[side] += decision
        totals[side] += 1
    for name, total in zip(("low", "high"), totals):
        if total == 0:
            raise FitError(f"no window sits at the {name} level")
    return [low, high], ones, totals


def read_figure(text, name, positive=False):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise FitError(f"the log prints no '{name} = number'")
    if not re.fullmatch(NUMBER, found[-1]) or not math.isfinite(float(found[-1])):
        raise FitError(f"{name} is printed as '{found[-1]}', not a finite number")
    if positive and float(found[-1]) <= 0:
        raise FitError(f"{name} is {found[-1]}, not positive")
    return float(found[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jelsa noise-fit", description="fit the decision sigma of the static noise case")
    parser.add_argument("--log", help="the static case's log (default: static.log in $SIGNOFF_DIR)")
    parser.add_argument("--wave", help="its wrdata waveforms (default: static_wave.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = Path(arguments.log or folder / "static.log")
    wave = Path(arguments.wave or folder / "static_wave.txt")
    try:
        # Read the bench's figures
        text = log.read_text(errors="replace")
        noise = read_figure(text, "static_noise_uv", positive=True)
        low, high = (read_figure(text, f"static_level_{name}_uv") * 1e-6 for name in ("low", "high"))
        vdda, vddl = (read_figure(text, name, positive=True) for name in ("static_vdda", "static_vddl"))

        # Count the decisions and fit them
        print(f"reading the evaluate windows of {wave}")
        decisions = window_decisions(read_wave(wave), vdda, vddl)
        levels, ones, totals = count_levels(decisions, low, high)
        print(f"fitting {totals[0]} decisions at the low level and {totals[1]} at the high level")
        trip, sigma = fit(levels, ones, totals)
        _, uncertainty = sigma_error(levels, totals, trip, sigma)
    except (FitError, OSError) as error:
        print(f"Error: noise-fit: {error}", file=sys.stderr)
        return 1
    print(f"static_decisions_low = {totals[0]}")
    print(f"static_ones_low = {ones[0]}")
    print(f"static_decisions_high = {totals[1]}")
    print(f"static_ones_high = {ones[1]}")
    print(f"decision_trip_uv = {trip * 1e6:.6g}")
    print(f"decision_sigma_uv = {sigma * 1e6:.6g}")
    print(f"decision_sigma_error_uv = {uncertainty * 1e6:.6g}")
    print(f"decision_sigma_error_pct = {uncertainty / sigma * 100:.6g}")
    print(f"static_ratio = {sigma * 1e6 / noise:.6g}")
    print(f"static_ratio_error = {uncertainty * 1e6 / noise:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
