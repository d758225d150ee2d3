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


def margin_pairs(words, environment):
    """The FILES NAME pairs that this run must judge.

    Pairs after "--at PARAMETER" belong to the runs that set the parameter
    (SIGNOFF_PARAMETER in the environment), pairs after "--plain" to the runs
    that do not, and pairs ahead of both to every run.
    """
    pairs, group, words = [], None, list(words)
    while words:
        word = words.pop(0)
        if word == "--at":
            if not words or words[0].startswith("--"):
                raise MeasureError("--at needs a parameter name")
            group = ("at", words.pop(0))
        elif word == "--plain":
            if group is None:
                raise MeasureError("--plain must follow --at PARAMETER")
            group = ("plain", group[1])
        else:
            if not words or words[0].startswith("--"):
                raise MeasureError("margin takes pairs of FILE NAME")
            pairs.append((group, word, words.pop(0)))
    chosen = []
    for group, files, name in pairs:
        if group is not None:
            is_set = f"SIGNOFF_{group[1].upper()}" in environment
            if is_set != (group[0] == "at"):
                continue
        chosen.append((files, name))
    if not chosen:
        raise MeasureError("no loop-gain file for this run")
    return chosen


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
    check_overlap(windows)
    return windows


def check_overlap(windows):
    ordered = sorted(windows, key=lambda window: window[4])
    for before, after in zip(ordered, ordered[1:]):
        if after[4] < before[5]:
            raise MeasureError(f"windows {before[0]} and {after[0]} overlap")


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
    """Event errors of a channel run, its report lines and its figures.

    A log that names a sequencer record adds the windows of test mode and the
    checks of the recorded codes and flags (sequencer_errors).
    """
    data = read_columns(data_path, 4)
    if not os.path.isfile(log_path):
        raise MeasureError(f"{log_path}: no such file")
    with open(log_path) as handle:
        text = handle.read()
    windows = read_windows(text)
    settings = read_settings(text)
    rail = float(numpy.median(data[:, 3]))
    if rail < 0.5:
        raise MeasureError(f"logic rail {rail:.3f} V is too low to judge events")
    on_edges = rising_edges(data[:, 0], data[:, 1], 0.5 * rail)
    off_edges = rising_edges(data[:, 0], data[:, 2], 0.5 * rail)
    if settings["record"] is None:
        errors, report = event_errors(on_edges, off_edges, windows)
        return errors, report, []

    folder = os.path.dirname(log_path)
    record = read_record(os.path.join(folder, settings["record"]), settings["latency"])
    end = float(data[-1, 0])
    windows = windows + sequencer_windows(record, end)
    check_overlap(windows)
    errors, report = event_errors(on_edges, off_edges, windows)
    more, lines, figures = sequencer_errors(on_edges, off_edges, record, end, settings["codes"])

    if settings["vpr"] is not None:
        step = first_step_down(record, end)
        if step is None or step + 95e-6 > end:
            lines.append("no code step below the base 95 us before the end, VPR step not measured")
        else:
            vpr = read_columns(os.path.join(folder, settings["vpr"]), 2)
            step_mv, kick_mv = vpr_step(vpr[:, 0], vpr[:, 1], step)
            figures += [("vpr_step_mv", f"{step_mv:.4f}"), ("vpr_kick_mv", f"{kick_mv:.4f}")]
    return errors + more, report + lines, figures


# ----------------------------------------------------------------------------
# Sequencer record
# ----------------------------------------------------------------------------

RECORD_HEADER = ["time_ns", "test", "code", "channel_reset", "on_code", "off_code", "on_found", "off_found", "done"]
RECORD_BITS = ("test", "channel_reset", "on_found", "off_found", "done")


def read_settings(text):
    """Lines "record: FILE LATENCY", "vpr: FILE" and "codes: POLARITY LOW HIGH" of a deck's log.

    LATENCY is the time in seconds from the sequencer's clock edge to its
    outputs at the channel. A record needs the code range of both polarities.
    """
    settings = {"record": None, "latency": None, "vpr": None, "codes": {}}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("record:", "vpr:", "codes:"):
            continue
        key = words[0][:-1]
        if key == "codes":
            if len(words) != 4 or words[1] not in ("on", "off") or words[1] in settings["codes"]:
                raise MeasureError(f"bad codes line: {line}")
            try:
                low, high = int(words[2]), int(words[3])
            except ValueError:
                raise MeasureError(f"bad codes line: {line}") from None
            if not 0 <= low <= high <= 63:
                raise MeasureError(f"bad codes line: {line}")
            settings["codes"][words[1]] = (low, high)
        elif key == "record":
            if len(words) != 3 or settings["record"] is not None:
                raise MeasureError(f"bad record line: {line}")
            try:
                latency = float(words[2])
            except ValueError:
                raise MeasureError(f"bad record line: {line}") from None
            if not 0 <= latency < 1e-3:
                raise MeasureError(f"bad record line: {line}")
            settings["record"], settings["latency"] = words[1], latency
        else:
            if len(words) != 2 or settings["vpr"] is not None:
                raise MeasureError(f"bad vpr line: {line}")
            settings["vpr"] = words[1]
    if settings["record"] is not None and set(settings["codes"]) != {"on", "off"}:
        raise MeasureError("a sequencer record needs codes lines for on and off")
    return settings


def read_record(path, latency=0.0):
    """The sequencer's record, one dict for each change of its outputs.

    The time is in seconds at the channel, `latency` after the clock edge.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].split() != RECORD_HEADER:
        raise MeasureError(f"{path}: no record header")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(RECORD_HEADER):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {len(RECORD_HEADER)}")
        try:
            row = dict(zip(RECORD_HEADER, (int(word) for word in words)))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not an integer: {line.strip()}") from None
        if any(row[name] not in (0, 1) for name in RECORD_BITS):
            raise MeasureError(f"{path}:{number}: a flag is not 0 or 1: {line.strip()}")
        if any(not 0 <= row[name] <= 63 for name in ("code", "on_code", "off_code")):
            raise MeasureError(f"{path}:{number}: a code is outside 0 to 63: {line.strip()}")
        row["time"] = row["time_ns"] * 1e-9 + latency
        if rows and row["time"] < rows[-1]["time"]:
            raise MeasureError(f"{path}:{number}: time runs backwards")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


def state_at(record, time):
    """The record's last line at or before `time`."""
    earlier = [row for row in record if row["time"] <= time]
    if not earlier:
        raise MeasureError(f"the record starts after {time * 1e6:.3f} us")
    return earlier[-1]


def entry_row(record):
    return next((row for row in record if row["test"]), None)


def sequencer_windows(record, end):
    """Windows of test mode from the sequencer's record, up to `end` in seconds.

    Every reset, settling time and code allows no event, except the codes that
    the record names at `end` for ON and OFF, which must each hold exactly one
    event of their own polarity. Neighbouring codes without an event form one
    window.
    """
    entry = entry_row(record)
    if entry is None:
        return []
    final = state_at(record, end)
    base = entry["code"]
    rows = [row for row in record if row["time"] >= entry["time"]]
    pieces = []
    for row, after in zip(rows, rows[1:] + [None]):
        start = row["time"]
        stop = end if after is None else min(after["time"], end)
        if start >= end:
            break
        if stop <= start:
            continue
        code = row["code"]
        if row["channel_reset"]:
            kind, polarity = "reset", "none"
        elif not row["test"]:
            kind, polarity = "released", "none"
        elif code == base:
            kind, polarity = "settle", "none"
        elif code > base and final["on_found"] and code == final["on_code"]:
            kind, polarity = "code", "on"
        elif code < base and final["off_found"] and code == final["off_code"]:
            kind, polarity = "code", "off"
        else:
            kind, polarity = "codes_up" if code > base else "codes_down", "none"
        last = pieces[-1] if pieces else None
        if last and last["kind"] == kind != "code" and last["stop"] == start:
            last["stop"], last["last"] = stop, code
        else:
            pieces.append({"kind": kind, "polarity": polarity, "first": code, "last": code,
                           "start": start, "stop": stop})
    windows = []
    for piece in pieces:
        if piece["kind"] == "code":
            name = f"code_{piece['first']}"
        elif piece["kind"].startswith("codes"):
            name = f"codes_{piece['first']}_{piece['last']}"
        else:
            name = f"{piece['kind']}_{piece['start'] * 1e6:.0f}us"
        count = 0 if piece["polarity"] == "none" else 1
        windows.append((name, piece["polarity"], count, count, piece["start"], piece["stop"]))
    return windows


def sequencer_errors(on_edges, off_edges, record, end, codes):
    """Errors of the sequencer's result at `end`, report lines and the codes as figures.

    Each of these counts one error: no ON or no OFF event in test mode, a flag
    (on_found, off_found, done) still low, and an ON or OFF code outside its
    range in `codes`.
    """
    errors, report = 0, []
    final = state_at(record, end)
    entry = entry_row(record)
    since = end if entry is None else entry["time"]
    for kind, edges in (("ON", on_edges), ("OFF", off_edges)):
        if not any(since <= time <= end for time in edges):
            errors += 1
            report.append(f"no {kind} event in test mode")
    for flag in ("on_found", "off_found", "done"):
        if not final[flag]:
            errors += 1
            report.append(f"{flag} is low at {end * 1e6:.1f} us")
    for polarity in ("on", "off"):
        code = final[f"{polarity}_code"]
        low, high = codes[polarity]
        if not low <= code <= high:
            errors += 1
            report.append(f"{polarity.upper()} code {code} is outside {low} to {high}")
    report.append(f"sequencer: ON code {final['on_code']}, OFF code {final['off_code']}, "
                  f"on_found {final['on_found']}, off_found {final['off_found']}, done {final['done']}")
    figures = [("on_code", str(final["on_code"])), ("off_code", str(final["off_code"]))]
    return errors, report, figures


def first_step_down(record, end):
    """Time of the first code below the base in test mode up to `end`, or None."""
    entry = entry_row(record)
    if entry is None:
        return None
    for row in record:
        if entry["time"] <= row["time"] <= end and row["test"] and row["code"] < entry["code"]:
            return row["time"]
    return None


def vpr_step(time, vpr, step):
    """Settled VPR step and its largest swing at a code step at `step`, both in mV.

    The step is taken from 1 us before to 95 us after, and the swing over the
    first 20 us, signed as the larger excursion from the level before.
    """
    time = numpy.asarray(time, float)
    vpr = numpy.asarray(vpr, float)
    if time[0] > step - 1e-6 or time[-1] < step + 95e-6:
        raise MeasureError(f"VPR data do not span 1 us before to 95 us after the step at {step * 1e6:.1f} us")
    before = float(numpy.interp(step - 1e-6, time, vpr))
    after = float(numpy.interp(step + 95e-6, time, vpr))
    inside = vpr[(time >= step) & (time <= step + 20e-6)]
    if inside.size == 0:
        raise MeasureError("no VPR point in the 20 us after the step")
    up, down = float(inside.max()) - before, before - float(inside.min())
    kick = up if up > down else -down
    return 1e3 * (after - before), 1e3 * kick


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
    """When VPR has settled, the reset switch has opened for good and the last event has ended,
    from time, VPR, ON, OFF, VDDD and RST_B."""
    data = read_columns(data_path, 6)
    time, rail, switch = data[:, 0], float(data[-1, 4]), float(data[-1, 5])
    if rail < 0.5:
        raise MeasureError(f"logic rail {rail:.3f} V at the end of the run")
    if switch < 0.5:
        raise MeasureError(f"RST_B at {switch:.3f} V at the end of the run: the channel is still in reset")
    ready = settle_time(time, data[:, 1], tolerance)
    closed = numpy.nonzero(data[:, 5] < 0.5 * switch)[0]
    if closed.size:
        ready = max(ready, float(time[closed[-1] + 1]))
    for column in (2, 3):
        high = numpy.nonzero(data[:, column] > 0.5 * rail)[0]
        if high.size:
            if high[-1] >= time.size - 2:
                raise MeasureError("an event is still asserted at the end of the run")
            ready = max(ready, float(time[high[-1] + 1]))
    return ready


def read_release(text):
    """The time in seconds of the line "release: SECONDS" of a deck's log."""
    lines = [line for line in text.splitlines() if line.startswith("release:")]
    if len(lines) != 1:
        raise MeasureError(f"{len(lines)} release lines, expected one")
    words = lines[0].split()
    try:
        release = float(words[1]) if len(words) == 2 else math.nan
    except ValueError:
        release = math.nan
    if not math.isfinite(release) or release < 0:
        raise MeasureError(f"bad release line: {lines[0]}")
    return release


def startup_events(data_path, log_path):
    """ON and OFF pulses that start after RESET is released, from time, VPR, ON, OFF, VDDD, RST_B.

    The release time comes from the deck's log and must lie inside the run.
    """
    data = read_columns(data_path, 6)
    if not os.path.isfile(log_path):
        raise MeasureError(f"{log_path}: no such file")
    with open(log_path) as handle:
        release = read_release(handle.read())
    time, rail = data[:, 0], float(data[-1, 4])
    if rail < 0.5:
        raise MeasureError(f"logic rail {rail:.3f} V at the end of the run")
    if not time[0] <= release < time[-1]:
        raise MeasureError(f"release at {release * 1e6:.2f} us lies outside the run")
    events = []
    for column, name in ((2, "ON"), (3, "OFF")):
        events += [(edge, name) for edge in rising_edges(time, data[:, column], 0.5 * rail) if edge > release]
    return sorted(events)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not arguments:
        raise MeasureError("usage: measure.py margin [--at PARAMETER] FILES NAME ... [--plain FILES NAME ...]")
    command, rest = arguments[0], arguments[1:]
    if command == "margin":
        for files, name in margin_pairs(rest, os.environ):
            paths = [os.path.join(folder, path) for path in files.split(",")]
            print(f"{name} = {worst_margin(paths):.2f}")
    elif command == "channel":
        if len(rest) != 2:
            raise MeasureError("channel takes DATA LOG")
        errors, report, figures = channel_errors(os.path.join(folder, rest[0]), os.path.join(folder, rest[1]))
        for line in report:
            print(f"# {line}")
        print(f"event_errors = {errors}")
        for name, value in figures:
            print(f"{name} = {value}")
    elif command == "startup":
        if len(rest) not in (2, 3):
            raise MeasureError("startup takes DATA TOLERANCE_VOLTS [LOG]")
        data_path = os.path.join(folder, rest[0])
        log_path = os.path.join(folder, rest[2] if len(rest) == 3 else "run.log")
        ready = ready_time(data_path, float(rest[1]))
        events = startup_events(data_path, log_path)
        for time, name in events:
            print(f"# {name} event at {time * 1e6:.2f} us")
        print(f"ready_us = {1e6 * ready:.2f}")
        print(f"events = {len(events)}")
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
