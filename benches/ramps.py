#!/usr/bin/env python3
# ============================================================================
# ramps.py   ON or OFF threshold from light ramps, and its samples
# ============================================================================

import math
import os
import re
import sys
from collections import namedtuple

import numpy

from benches.measure import MeasureError, read_columns, rising_edges
from benches.threshold import WINDOW

Ramp = namedtuple("Ramp", "name rate release start stop data")

RAMPS = 3
RATE_TOLERANCE = 0.01

# direction of the light and of ln(1 + c) for each polarity
SIGNS = {"on": 1, "off": -1}


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

def read_ramps(text):
    """Lines "ramp: NAME RATE RELEASE START STOP DATA" of the deck's log, slowest first.

    Each ramp is one transient of its own, from the operating point, whose
    waveforms are in the file DATA.
    """
    ramps = []
    for line in text.splitlines():
        if not line.startswith("ramp:"):
            continue
        words = line.split()
        if len(words) != 7:
            raise MeasureError(f"bad ramp line: {line}")
        try:
            rate, release, start, stop = (float(word) for word in words[2:6])
        except ValueError:
            raise MeasureError(f"bad ramp line: {line}") from None
        if not all(math.isfinite(value) for value in (rate, release, start, stop)):
            raise MeasureError(f"bad ramp line: {line}")
        if rate <= 0 or not 0 <= release < start < stop:
            raise MeasureError(f"ramp out of order: {line}")
        ramps.append(Ramp(words[1], rate, release, start, stop, words[6]))
    if len(ramps) != RAMPS:
        raise MeasureError(f"{len(ramps)} ramp lines, expected {RAMPS}")
    if len({ramp.rate for ramp in ramps}) != RAMPS:
        raise MeasureError("the ramps need three different rates")
    if len({ramp.data for ramp in ramps}) != RAMPS or len({ramp.name for ramp in ramps}) != RAMPS:
        raise MeasureError("every ramp needs a name and a data file of its own")
    return sorted(ramps, key=lambda ramp: ramp.rate)


# ----------------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------------

def polarity_sign(polarity):
    if polarity not in SIGNS:
        raise MeasureError(f"unknown polarity {polarity!r}, expected on or off")
    return SIGNS[polarity]


def event_contrast(time, light, on, off, rail, ramp, polarity="on"):
    """ln(I / I_reset) at the first event of one ramp's run, I_reset being the light at its release.

    ON ramps rise and OFF ramps fall. The run may stop at its event. An event
    of the other polarity, an event before the ramp, a run that ends early
    without an event, or a ramp without an event is an error, and so is a
    ramp whose light does not move at the rate that its line gives.
    """
    sign = polarity_sign(polarity)
    name, other = polarity.upper(), "OFF" if polarity == "on" else "ON"
    wanted, unwanted = (on, off) if polarity == "on" else (off, on)
    time = numpy.asarray(time, float)
    light = numpy.asarray(light, float)
    half = 0.5 * rail
    if rail < 0.5:
        raise MeasureError(f"logic rail {rail:.3f} V is too low to judge events")
    if numpy.any(numpy.asarray(unwanted, float) > half):
        raise MeasureError(f"an {other} event fired in the {ramp.name} ramp's run")
    if wanted[0] > half:
        raise MeasureError(f"{name} is asserted at the start of the {ramp.name} ramp's run")
    if ramp.release < time[0]:
        raise MeasureError(f"the data of the {ramp.name} ramp start after its release")
    if numpy.any(light <= 0):
        raise MeasureError("the light is not positive")

    edges = rising_edges(time, wanted, half)
    for edge in edges:
        if not ramp.start <= edge < ramp.stop:
            raise MeasureError(f"{name} event at {1e6 * edge:.2f} us outside the {ramp.name} ramp")
    if not edges:
        if time[-1] < ramp.stop:
            raise MeasureError(f"the data of the {ramp.name} ramp end before its stop, without an event")
        raise MeasureError(f"no {name} event in the {ramp.name} ramp")
    event = edges[0]
    at_event = numpy.interp(event, time, light)

    # The rate comes from the samples after the ramp's start, because a time
    # step that straddles the start would bend a straight line.
    moving = (time > ramp.start) & (time <= event)
    if numpy.count_nonzero(moving) < 2:
        raise MeasureError(f"too few points in the {ramp.name} ramp to read its rate")
    rate = sign * numpy.polyfit(time[moving], numpy.log(light[moving]), 1)[0]
    if abs(rate / ramp.rate - 1) > RATE_TOLERANCE:
        verb = "rises" if polarity == "on" else "falls"
        raise MeasureError(f"the {ramp.name} ramp {verb} at {rate:.4g} /s, its line gives {ramp.rate:.4g} /s")
    return math.log(at_event / numpy.interp(ramp.release, time, light))


# ----------------------------------------------------------------------------
# Extrapolation
# ----------------------------------------------------------------------------

# The event comes late by two lags. The photoreceptor, follower and
# differencer add one proportional to the rate. The comparator adds one
# proportional to its square root, because its output charges from an
# overdrive that grows with time while its current grows exponentially with
# the overdrive. The three rates fix
#
#     ln(1 + c) = ln(1 + T) + s (a sqrt(rate) + b rate)
#
# with s = +1 for ON and -1 for OFF, and a straight line through two rates
# would leave 0.6 a sqrt(rate), over 1 % of contrast at these rates. The
# threshold bench counts a step only when the event comes within its window W,
# so its figure lies s a^2 / 2W beyond ln(1 + T), and that term is added to
# give the same threshold.

def extrapolate(rates, contrasts, window, polarity="on"):
    """ln(1 + threshold) as the threshold bench sees it, then ln(1 + T), a and b.

    The two lags a and b are returned as magnitudes, positive for either
    polarity.
    """
    sign = polarity_sign(polarity)
    rates = numpy.asarray(rates, float)
    contrasts = numpy.asarray(contrasts, float)
    if rates.size != RAMPS or contrasts.size != RAMPS:
        raise MeasureError(f"extrapolation needs {RAMPS} rates and contrasts")
    if not (numpy.all(numpy.isfinite(rates)) and numpy.all(numpy.isfinite(contrasts))):
        raise MeasureError("a rate or contrast is not finite")
    order = numpy.argsort(rates)
    rates, reach = rates[order], sign * contrasts[order]
    if rates[0] <= 0 or numpy.any(numpy.diff(rates) <= 0):
        raise MeasureError("the rates must be positive and different")
    if reach[0] <= 0 or numpy.any(numpy.diff(reach) <= 0):
        raise MeasureError(f"the {polarity.upper()} event contrast must grow in size with the rate")

    matrix = numpy.column_stack([numpy.ones(RAMPS), numpy.sqrt(rates), rates])
    zero_rate, root, linear = numpy.linalg.solve(matrix, reach)
    if root <= 0:
        raise MeasureError(f"comparator lag {root:.3g} is not positive")
    return sign * (zero_rate + root ** 2 / (2 * window)), sign * zero_rate, root, linear


def threshold(log_path, polarity="on"):
    """The ON or OFF threshold in percent, with lines for the report.

    The data files that the ramp lines name are read from the log's folder.
    """
    if not os.path.isfile(log_path):
        raise MeasureError(f"{log_path}: no such file")
    with open(log_path) as handle:
        ramps = read_ramps(handle.read())
    folder = os.path.dirname(log_path)
    contrasts = []
    for ramp in ramps:
        data = read_columns(os.path.join(folder, ramp.data), 5)
        rail = float(numpy.median(data[:, 4]))
        contrasts.append(event_contrast(data[:, 0], data[:, 1], data[:, 2], data[:, 3], rail, ramp, polarity))
    figure, zero_rate, root, linear = extrapolate([ramp.rate for ramp in ramps], contrasts, WINDOW, polarity)

    name = polarity.upper()
    report = [f"{ramp.name} ramp at {ramp.rate:g} /s: {name} at {100 * math.expm1(contrast):+.3f} %"
              for ramp, contrast in zip(ramps, contrasts)]
    report.append(f"zero rate {100 * math.expm1(zero_rate):+.3f} %, comparator lag {root:.4g} sqrt(rate), "
                  f"linear lag {1e6 * linear:.2f} us")
    return 100 * math.expm1(figure), report


def on_threshold(log_path):
    return threshold(log_path, "on")


# ----------------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------------

def read_samples(folder, bench, corner, name, count):
    """{sample: figure} from the post logs of `count` mismatch samples of a signoff sim run.

    Every sample from 1 to `count` must have printed `name` once, and no other
    sample may lie in the folder, so a run that lost samples fails.
    """
    if count < 2:
        raise MeasureError(f"{count} samples give no sigma")
    runs = os.path.join(folder, "spec", bench)
    if not os.path.isdir(runs):
        raise MeasureError(f"{runs}: no such folder")
    found = sorted(entry for entry in os.listdir(runs) if entry.startswith(f"{corner}_sample_"))
    if len(found) != count:
        raise MeasureError(f"{runs}: {len(found)} samples at {corner}, expected {count}")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.M)
    values = {}
    for sample in range(1, count + 1):
        path = os.path.join(runs, f"{corner}_sample_{sample}", "post.log")
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file")
        with open(path) as handle:
            numbers = pattern.findall(handle.read())
        if len(numbers) != 1:
            raise MeasureError(f"{path}: {len(numbers)} lines of {name}, expected one")
        try:
            value = float(numbers[0])
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number: {numbers[0]}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite")
        values[sample] = value
    return values


def sample_summary(values):
    """Mean, sigma and the samples that lie lowest, highest and farthest from the mean."""
    if len(values) < 2:
        raise MeasureError("a summary needs two or more samples")
    numbers = numpy.array(list(values.values()))
    mean, sigma = float(numpy.mean(numbers)), float(numpy.std(numbers, ddof=1))
    lowest = min(values, key=lambda sample: (values[sample], sample))
    highest = max(values, key=lambda sample: (values[sample], -sample))
    worst = lowest if mean - values[lowest] >= values[highest] - mean else highest
    return {"mean": mean, "sigma": sigma, "lowest": lowest, "highest": highest, "worst": worst}


def summary_line(corner, values, unit="%"):
    found = sample_summary(values)
    def sample(key):
        return f"{values[found[key]]:+.3f} {unit} (sample {found[key]})"
    return (f"{corner}: {len(values)} samples, sigma {found['sigma']:.3f} {unit}, mean {found['mean']:+.3f} {unit}, "
            f"worst {sample('worst')}, lowest {sample('lowest')}, highest {sample('highest')}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

USAGE = ("usage: python3 -m benches.ramps [--polarity on|off] LOG\n"
         "       python3 -m benches.ramps samples FOLDER BENCH CORNER NAME COUNT")


def main(arguments):
    arguments = list(arguments)
    if arguments and arguments[0] == "samples":
        if len(arguments) != 6:
            raise MeasureError(USAGE)
        try:
            count = int(arguments[5])
        except ValueError:
            raise MeasureError(USAGE) from None
        folder, bench, corner, name = arguments[1:5]
        print(summary_line(corner, read_samples(folder, bench, corner, name, count)))
        return
    polarity = "on"
    if arguments and arguments[0] == "--polarity":
        if len(arguments) < 2 or arguments[1] not in SIGNS:
            raise MeasureError(USAGE)
        polarity, arguments = arguments[1], arguments[2:]
    if len(arguments) != 1:
        raise MeasureError(USAGE)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figure, report = threshold(os.path.join(folder, arguments[0]), polarity)
    for line in report:
        print(f"# {line}")
    print(f"{polarity}_pct = {figure:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"ramps.py: {error}", file=sys.stderr)
        sys.exit(1)
