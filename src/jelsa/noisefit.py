"""Decision noise fit"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FitError(Exception):
    pass


def cumulative(z):
    return 0.5 * (1 + numpy.vectorize(math.erf)(z / math.sqrt(2)))


def negative_log_likelihood(levels, ones, totals, trip, sigma):
    probability = numpy.clip(cumulative((levels[:, None, None] - trip) / sigma), 1e-300, 1 - 1e-16)
    return -(ones[:, None, None] * numpy.log(probability) + (totals - ones)[:, None, None] * numpy.log1p(-probability)).sum(axis=0)


def fit(levels, ones, totals):
    """Trip point and sigma of a probit fit to the decisions at each DC level, by maximum likelihood."""
    levels, ones, totals = (numpy.asarray(values, dtype=float) for values in (levels, ones, totals))
    if not (len(levels) == len(ones) == len(totals)) or len(levels) < 3:
        raise FitError("a fit needs three or more levels, each with its count of ones and decisions")
    if numpy.any(totals < 1) or numpy.any(ones < 0) or numpy.any(ones > totals) or numpy.any(ones != numpy.round(ones)):
        raise FitError("each level needs whole counts with 0 <= ones <= decisions")
    if len(set(levels)) != len(levels):
        raise FitError("two levels are the same")
    fractions = ones / totals
    if numpy.all(fractions == fractions[0]) or not numpy.any((fractions > 0) & (fractions < 1)):
        raise FitError("no level gave both decisions, so the noise is undecided")
    span = levels.max() - levels.min()

    # Search a grid of trip points and sigmas, then narrow it round the best point
    trip_low, trip_high = levels.min() - span, levels.max() + span
    log_low, log_high = math.log(span / 1000), math.log(span * 10)
    for _ in range(40):
        trips = numpy.linspace(trip_low, trip_high, 41)
        sigmas = numpy.exp(numpy.linspace(log_low, log_high, 41))
        cost = negative_log_likelihood(levels, ones, totals, trips[:, None], sigmas[None, :])
        row, column = numpy.unravel_index(numpy.argmin(cost), cost.shape)
        trip_step, log_step = (trip_high - trip_low) / 10, (log_high - log_low) / 10
        trip_low, trip_high = trips[row] - trip_step, trips[row] + trip_step
        log_low, log_high = math.log(sigmas[column]) - log_step, math.log(sigmas[column]) + log_step
    trip, sigma = float(trips[row]), float(sigmas[column])
    if sigma > 5 * span or sigma < span / 500:
        raise FitError(f"the fitted sigma {sigma:.3g} V lies outside what the levels can resolve")
    return trip, sigma


def read_levels(text):
    """(level, ones, decisions) of each 'static_level k = ...' group printed by the bench."""
    found = {}
    for name, index, value in re.findall(rf"(?m)^\s*static_(level|ones|decisions)(\d+)\s*=\s*(\S+)\s*$", text):
        if not re.fullmatch(NUMBER, value):
            raise FitError(f"static_{name}{index} is printed as '{value}'")
        found.setdefault(int(index), {})[name] = float(value)
    rows = [found[index] for index in sorted(found)]
    if not rows or any(len(row) != 3 for row in rows):
        raise FitError("the log lacks a complete static_level, static_ones and static_decisions group")
    return [row["level"] for row in rows], [row["ones"] for row in rows], [row["decisions"] for row in rows]


def read_figure(text, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
    if not found or not re.fullmatch(NUMBER, found[-1]) or float(found[-1]) <= 0:
        raise FitError(f"the log prints no positive '{name} = number'")
    return float(found[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jelsa noise-fit", description="fit the decision sigma of the static noise case")
    parser.add_argument("log", nargs="?", help="the bench's log (default: run.log in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    path = Path(arguments.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log")
    try:
        text = path.read_text(errors="replace")
        levels, ones, totals = read_levels(text)
        noise = read_figure(text, "noise_uv")
        print(f"fitting {len(levels)} levels of {int(min(totals))} to {int(max(totals))} decisions")
        trip, sigma = fit(levels, ones, totals)
    except (FitError, OSError) as error:
        print(f"Error: noise-fit: {error}", file=sys.stderr)
        return 1
    print(f"decision_trip_uv = {trip * 1e6:.6g}")
    print(f"decision_sigma_uv = {sigma * 1e6:.6g}")
    print(f"static_ratio = {sigma * 1e6 / noise:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
