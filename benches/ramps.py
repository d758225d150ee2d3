#!/usr/bin/env python3
# ============================================================================
# ramps.py   ON threshold from light ramps at three rates
# ============================================================================

import math
import os
import sys
from collections import namedtuple

import numpy

from benches.measure import MeasureError, read_columns, rising_edges
from benches.threshold import WINDOW

Ramp = namedtuple("Ramp", "name rate release start stop")

RAMPS = 3
RATE_TOLERANCE = 0.01


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

def read_ramps(text):
    """Lines "ramp: NAME RATE RELEASE START STOP" of the deck's log, in time order."""
    ramps = []
    for line in text.splitlines():
        if not line.startswith("ramp:"):
            continue
        words = line.split()
        if len(words) != 6:
            raise MeasureError(f"bad ramp line: {line}")
        try:
            rate, release, start, stop = (float(word) for word in words[2:])
        except ValueError:
            raise MeasureError(f"bad ramp line: {line}") from None
        if not all(math.isfinite(value) for value in (rate, release, start, stop)):
            raise MeasureError(f"bad ramp line: {line}")
        if rate <= 0 or not release < start < stop:
            raise MeasureError(f"ramp out of order: {line}")
        ramps.append(Ramp(words[1], rate, release, start, stop))
    if len(ramps) != RAMPS:
        raise MeasureError(f"{len(ramps)} ramp lines, expected {RAMPS}")
    if len({ramp.rate for ramp in ramps}) != RAMPS:
        raise MeasureError("the ramps need three different rates")
    ramps.sort(key=lambda ramp: ramp.start)
    for before, after in zip(ramps, ramps[1:]):
        if after.release < before.stop:
            raise MeasureError(f"ramps {before.name} and {after.name} overlap")
    return ramps


# ----------------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------------

def event_contrasts(time, light, on, off, rail, ramps):
    """ln(I / I_reset) at the first ON event of each ramp, I_reset being the light at its release.

    An OFF event anywhere, an ON event outside every ramp or a ramp without
    an ON event is an error, and so is a ramp whose light does not rise at
    the rate that its line gives.
    """
    time = numpy.asarray(time, float)
    light = numpy.asarray(light, float)
    half = 0.5 * rail
    if rail < 0.5:
        raise MeasureError(f"logic rail {rail:.3f} V is too low to judge events")
    if numpy.any(numpy.asarray(off, float) > half):
        raise MeasureError("an OFF event fired")
    if on[0] > half:
        raise MeasureError("ON is asserted at the start")
    if ramps[0].release < time[0] or ramps[-1].stop > time[-1]:
        raise MeasureError("the data do not cover every ramp")
    if numpy.any(light <= 0):
        raise MeasureError("the light is not positive")

    edges = rising_edges(time, on, half)
    for edge in edges:
        if not any(ramp.start <= edge < ramp.stop for ramp in ramps):
            raise MeasureError(f"ON event at {1e6 * edge:.2f} us outside every ramp")

    contrasts = []
    for ramp in ramps:
        inside = [edge for edge in edges if ramp.start <= edge < ramp.stop]
        if not inside:
            raise MeasureError(f"no ON event in the {ramp.name} ramp")
        event = inside[0]
        at_event = numpy.interp(event, time, light)

        # The rate comes from the samples after the ramp's start, because a
        # time step that straddles the start would bend a straight line.
        rising = (time > ramp.start) & (time <= event)
        if numpy.count_nonzero(rising) < 2:
            raise MeasureError(f"too few points in the {ramp.name} ramp to read its rate")
        rate = numpy.polyfit(time[rising], numpy.log(light[rising]), 1)[0]
        if abs(rate / ramp.rate - 1) > RATE_TOLERANCE:
            raise MeasureError(f"the {ramp.name} ramp rises at {rate:.4g} /s, its line gives {ramp.rate:.4g} /s")
        contrasts.append(math.log(at_event / numpy.interp(ramp.release, time, light)))
    return contrasts


# ----------------------------------------------------------------------------
# Extrapolation
# ----------------------------------------------------------------------------

# The event comes late by two lags. The photoreceptor, follower and
# differencer add one proportional to the rate. The comparator adds one
# proportional to its square root, because its output charges from an
# overdrive that grows with time while its current grows exponentially with
# the overdrive. The three rates fix
#
#     ln(1 + c) = ln(1 + T) + a sqrt(rate) + b rate
#
# and a straight line through two rates would leave 0.6 a sqrt(rate), over 1 %
# of contrast at these rates. The threshold bench counts a step only when ON
# rises within its window W, so its figure lies a^2 / 2W above ln(1 + T), and
# that term is added to give the same threshold.

def extrapolate(rates, contrasts, window):
    """ln(1 + threshold) as the threshold bench sees it, then ln(1 + T), a and b."""
    rates = numpy.asarray(rates, float)
    contrasts = numpy.asarray(contrasts, float)
    if rates.size != RAMPS or contrasts.size != RAMPS:
        raise MeasureError(f"extrapolation needs {RAMPS} rates and contrasts")
    if not (numpy.all(numpy.isfinite(rates)) and numpy.all(numpy.isfinite(contrasts))):
        raise MeasureError("a rate or contrast is not finite")
    order = numpy.argsort(rates)
    rates, contrasts = rates[order], contrasts[order]
    if rates[0] <= 0 or numpy.any(numpy.diff(rates) <= 0):
        raise MeasureError("the rates must be positive and different")
    if contrasts[0] <= 0 or numpy.any(numpy.diff(contrasts) <= 0):
        raise MeasureError("the event contrast must be positive and rise with the rate")

    matrix = numpy.column_stack([numpy.ones(RAMPS), numpy.sqrt(rates), rates])
    zero_rate, root, linear = numpy.linalg.solve(matrix, contrasts)
    if root <= 0:
        raise MeasureError(f"comparator lag {root:.3g} is not positive")
    return zero_rate + root ** 2 / (2 * window), zero_rate, root, linear


def on_threshold(data_path, log_path):
    """The ON threshold in percent, with lines for the report."""
    data = read_columns(data_path, 5)
    if not os.path.isfile(log_path):
        raise MeasureError(f"{log_path}: no such file")
    with open(log_path) as handle:
        ramps = read_ramps(handle.read())
    rail = float(numpy.median(data[:, 4]))
    contrasts = event_contrasts(data[:, 0], data[:, 1], data[:, 2], data[:, 3], rail, ramps)
    figure, zero_rate, root, linear = extrapolate([ramp.rate for ramp in ramps], contrasts, WINDOW)

    report = [f"{ramp.name} ramp at {ramp.rate:g} /s: ON at {100 * math.expm1(contrast):+.3f} %"
              for ramp, contrast in zip(ramps, contrasts)]
    report.append(f"zero rate {100 * math.expm1(zero_rate):+.3f} %, comparator lag {root:.4g} sqrt(rate), "
                  f"linear lag {1e6 * linear:.2f} us")
    return 100 * math.expm1(figure), report


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 2:
        raise MeasureError("usage: python3 -m benches.ramps DATA LOG")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figure, report = on_threshold(os.path.join(folder, arguments[0]), os.path.join(folder, arguments[1]))
    for line in report:
        print(f"# {line}")
    print(f"on_pct = {figure:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"ramps.py: {error}", file=sys.stderr)
        sys.exit(1)
