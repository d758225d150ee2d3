#!/usr/bin/env python3
# ============================================================================
# measure.py   figures of the gulpix benches from their data files
# ============================================================================
"""Post-processing of the channel benches.

Each figure is printed as "name = value" for the sign-off tool. Every function
raises MeasureError on data that it cannot judge, so a run with a missing or
garbled file fails instead of giving a figure.
"""

import math
import os
import sys

import numpy


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def read_columns(path, columns):
    """The rows of an ngspice wrdata file, which must have exactly `columns` numbers each."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != columns:
                raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {columns}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return data


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def phase_margin(frequency, loop_gain):
    """Phase margin in degrees of a negative-feedback loop gain T(f).

    T is the return ratio, so it is real and positive well below crossover.
    The phase is unwrapped from the lowest frequency, and the margin is taken
    at the highest frequency where |T| falls through one.
    """
    frequency = numpy.asarray(frequency, float)
    loop_gain = numpy.asarray(loop_gain, complex)
    if frequency.size < 3 or frequency.size != loop_gain.size:
        raise MeasureError("loop gain needs three or more points")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    magnitude = numpy.abs(loop_gain)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop_gain)))
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz: no crossover to measure")
    if abs(phase[0]) > 90:
        raise MeasureError(f"loop phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz: not negative feedback")
    falling = numpy.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if falling.size == 0:
        raise MeasureError("loop gain never falls through one")
    index = falling[-1]
    low, high = math.log(magnitude[index]), math.log(magnitude[index + 1])
    share = low / (low - high)
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    return 180.0 + crossing_phase


def loop_margin(path):
    data = read_columns(path, 3)
    return phase_margin(data[:, 0], data[:, 1] + 1j * data[:, 2])


def worst_margin(paths):
    """The smallest phase margin of several loop-gain files, each of which must be judged."""
    if not paths:
        raise MeasureError("no loop-gain file")
    return min(loop_margin(path) for path in paths)


# ----------------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------------

def rising_edges(time, values, level):
    """Times where `values` rises through `level`, interpolated."""
    time = numpy.asarray(time, float)
    values = numpy.asarray(values, float)
    if time.size < 2 or time.size != values.size:
        raise MeasureError("a waveform needs two or more points")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("time must not run backwards")
    above = values > level
    starts = numpy.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for index in starts:
        step = values[index + 1] - values[index]
        edges.append(time[index] + (level - values[index]) / step * (time[index + 1] - time[index]))
    return edges


def read_windows(text):
    """Lines "window: NAME POLARITY MIN MAX START END" of a deck's log."""
    windows = []
    for line in text.splitlines():
        if not line.startswith("window:"):
            continue
        words = line.split()
        if len(words) != 7 or words[2] not in ("on", "off", "none"):
            raise MeasureError(f"bad window line: {line}")
        try:
            low, high = int(words[3]), int(words[4])
            start, end = float(words[5]), float(words[6])
        except ValueError:
            raise MeasureError(f"bad window line: {line}") from None
        if low > high or start >= end:
            raise MeasureError(f"empty window: {line}")
        windows.append((words[1], words[2], low, high, start, end))
    if not windows:
        raise MeasureError("no window lines")
    ordered = sorted(windows, key=lambda window: window[4])
    for before, after in zip(ordered, ordered[1:]):
        if after[4] < before[5]:
            raise MeasureError(f"windows {before[0]} and {after[0]} overlap")
    return windows


def event_errors(on_edges, off_edges, windows):
    """Missing and wrong events, window by window.

    An event of the window's polarity counts towards its range; any other event
    in a window, and any event outside every window, is an error. A window
    whose count falls outside its range adds the shortfall or the excess.
    """
    errors, report = 0, []
    events = [(time, "on") for time in on_edges] + [(time, "off") for time in off_edges]
    placed = set()
    for name, polarity, low, high, start, end in windows:
        inside = [(time, kind) for time, kind in events if start <= time < end]
        placed.update(inside)
        right = sum(kind == polarity for _, kind in inside)
        wrong = len(inside) - right
        missing = max(0, low - right) + max(0, right - high)
        errors += wrong + missing
        if polarity == "none":
            report.append(f"{name}: {wrong} events, none allowed")
        else:
            report.append(f"{name}: {right} {polarity.upper()} events, {wrong} of the other polarity, allowed {low} to {high}")
    stray = [event for event in events if event not in placed]
    errors += len(stray)
    report += [f"stray {kind} event at {time * 1e6:.1f} us" for time, kind in stray]
    return errors, report


def channel_errors(data_path, log_path):
    data = read_columns(data_path, 4)
    with open(log_path) as handle:
        windows = read_windows(handle.read())
    rail = float(numpy.median(data[:, 3]))
    if rail < 0.5:
        raise MeasureError(f"logic rail {rail:.3f} V is too low to judge events")
    on_edges = rising_edges(data[:, 0], data[:, 1], 0.5 * rail)
    off_edges = rising_edges(data[:, 0], data[:, 2], 0.5 * rail)
    return event_errors(on_edges, off_edges, windows)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settle_time(time, values, tolerance):
    """First time after which `values` stays within `tolerance` of its last value."""
    time = numpy.asarray(time, float)
    values = numpy.asarray(values, float)
    if time.size < 2 or time.size != values.size:
        raise MeasureError("a waveform needs two or more points")
    outside = numpy.nonzero(numpy.abs(values - values[-1]) > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    if outside[-1] >= time.size - 2:
        raise MeasureError("the waveform has not settled by the end of the run")
    return float(time[outside[-1] + 1])


def steady_time(data_path, tolerance, expected):
    """When a waveform comes for good within `tolerance` of its final value, from time and value.

    The final value is the mean of the last tenth of the run, which must move by
    less than a quarter of the tolerance and lie within 20 % of `expected`, so a
    run that ends before the waveform has arrived fails instead of giving a time.
    """
    data = read_columns(data_path, 2)
    time, values = data[:, 0], data[:, 1]
    if tolerance <= 0 or expected == 0:
        raise MeasureError(f"tolerance {tolerance} and expected value {expected} must not be zero")
    tail = values[time >= time[0] + 0.9 * (time[-1] - time[0])]
    if tail.size < 2 or numpy.ptp(tail) > 0.25 * tolerance:
        raise MeasureError(f"{data_path}: still moving over the last tenth of the run")
    final = float(numpy.mean(tail))
    if abs(final / expected - 1) > 0.2:
        raise MeasureError(f"{data_path}: final value {final:.4g} is not within 20 % of {expected:.4g}")
    outside = numpy.nonzero(numpy.abs(values - final) > tolerance)[0]
    if outside.size == 0:
        return float(time[0]), final
    return float(time[outside[-1] + 1]), final


def ready_time(data_path, tolerance):
    """When VPR has settled and the last event has ended, from time, VPR, ON, OFF, VDDD."""
    data = read_columns(data_path, 5)
    time, rail = data[:, 0], float(data[-1, 4])
    if rail < 0.5:
        raise MeasureError(f"logic rail {rail:.3f} V at the end of the run")
    ready = settle_time(time, data[:, 1], tolerance)
    for column in (2, 3):
        high = numpy.nonzero(data[:, column] > 0.5 * rail)[0]
        if high.size:
            if high[-1] >= time.size - 2:
                raise MeasureError("an event is still asserted at the end of the run")
            ready = max(ready, float(time[high[-1] + 1]))
    return ready


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not arguments:
        raise MeasureError("usage: measure.py margin FILE[,FILE ...] NAME [FILE[,FILE ...] NAME ...]")
    command, rest = arguments[0], arguments[1:]
    if command == "margin":
        if not rest or len(rest) % 2:
            raise MeasureError("margin takes pairs of FILE NAME")
        for files, name in zip(rest[::2], rest[1::2]):
            paths = [os.path.join(folder, path) for path in files.split(",")]
            print(f"{name} = {worst_margin(paths):.2f}")
    elif command == "channel":
        if len(rest) != 2:
            raise MeasureError("channel takes DATA LOG")
        errors, report = channel_errors(os.path.join(folder, rest[0]), os.path.join(folder, rest[1]))
        for line in report:
            print(f"# {line}")
        print(f"event_errors = {errors}")
    elif command == "startup":
        if len(rest) != 2:
            raise MeasureError("startup takes DATA TOLERANCE_VOLTS")
        print(f"ready_us = {1e6 * ready_time(os.path.join(folder, rest[0]), float(rest[1])):.2f}")
    elif command == "settle":
        if len(rest) != 4:
            raise MeasureError("settle takes DATA TOLERANCE EXPECTED NAME")
        settled, final = steady_time(os.path.join(folder, rest[0]), float(rest[1]), float(rest[2]))
        print(f"{rest[3]} = {1e6 * settled:.2f}")
        print(f"final_value = {final:.4g}")
    else:
        raise MeasureError(f"unknown command {command}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        sys.exit(1)
