#!/usr/bin/env python3
# ============================================================================
# plots.py   datasheet curves from one sign-off run folder
# ============================================================================
"""Draws the datasheet's curves from the run folder of one `signoff run` of
signoff/gulpix.toml (build/signoff/gulpix by default). Every PNG that this
script writes into doc/ is generated, and the datasheet names the run."""

import argparse
import csv
import glob
import os
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches.dac_linearity import linearity, read_currents  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
COLORS = {"typical": "C0", "slow_cold": "C1", "fast_hot": "C3"}


class PlotError(Exception):
    pass


def load_pyplot():
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        raise PlotError(f"matplotlib is not installed for {sys.executable}") from None
    return pyplot


def read_values(run):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def corner_values(values, row):
    found = {line["where"]: float(line["value"]) for line in values if line["row"] == row}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise PlotError(f"row {row} has no value at {', '.join(missing)}")
    return [found[corner] for corner in CORNERS]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    print(f"wrote {os.path.relpath(path, ROOT)}")


# ----------------------------------------------------------------------------
# Thresholds over corners
# ----------------------------------------------------------------------------

def plot_thresholds(pyplot, values, out):
    on, off = corner_values(values, "on_threshold"), corner_values(values, "off_threshold")
    figure, axis = pyplot.subplots(figsize=(5.5, 3.2))
    places = numpy.arange(len(CORNERS))
    axis.plot(places, on, "o-", color="C3", label="ON")
    axis.plot(places, off, "s-", color="C0", label="OFF")
    for limit in (15, 25, -15, -25):
        axis.axhline(limit, color="0.5", linestyle="--", linewidth=0.8)
    for place, up, down in zip(places, on, off):
        axis.annotate(f"{up:+.2f} %", (place, up), textcoords="offset points", xytext=(6, 6), fontsize=8)
        axis.annotate(f"{down:+.2f} %", (place, down), textcoords="offset points", xytext=(6, -12), fontsize=8)
    axis.set_xticks(places, CORNERS)
    axis.set_ylim(-30, 30)
    axis.set_ylabel("contrast threshold (%)")
    axis.legend(loc="center right", fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, os.path.join(out, "thresholds_corners.png"))


# ----------------------------------------------------------------------------
# VPR and VDIFF over a +50 % step
# ----------------------------------------------------------------------------

def read_step(run, corner):
    path = os.path.join(run, "spec", "latency", corner, "step.txt")
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 6:
        raise PlotError(f"{path}: expected time, light, VPR, VDIFF, ON and OFF")
    return data


def plot_step(pyplot, run, out):
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(5.5, 4.2), sharex=True)
    for corner in CORNERS:
        data = read_step(run, corner)
        window = (data[:, 0] > 150e-6) & (data[:, 0] < 300e-6)
        time = 1e6 * data[window, 0]
        upper.plot(time, 1e3 * (data[window, 2] - data[window, 2][0]), color=COLORS[corner], label=corner)
        lower.plot(time, data[window, 3], color=COLORS[corner], label=corner)
    upper.axvline(200, color="0.5", linestyle=":", linewidth=0.8)
    lower.axvline(200, color="0.5", linestyle=":", linewidth=0.8)
    upper.set_ylabel("VPR change (mV)")
    lower.set_ylabel("VDIFF (V)")
    lower.set_xlabel("time (us), +50 % step at 200 us")
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    lower.grid(alpha=0.3)
    save(figure, os.path.join(out, "step_response.png"))


# ----------------------------------------------------------------------------
# DAC transfer and INL at 70 C
# ----------------------------------------------------------------------------

def plot_dac(pyplot, run, out):
    paths = sorted(glob.glob(os.path.join(run, "spec", "dac", "*sample_*", "dac_currents.txt")))
    if not paths:
        raise PlotError(f"no dac_currents.txt under {run}/spec/dac")
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8, 3.2))
    codes = numpy.arange(64)
    worst = 0.0
    for path in paths:
        currents = numpy.array(read_currents(path))
        lsb = (currents[-1] - currents[0]) / 63
        errors = (currents - currents[0] - codes * lsb) / lsb
        worst = max(worst, linearity(currents)["inl_lsb"])
        left.plot(codes, 1e9 * currents, color="C0", linewidth=0.5, alpha=0.6)
        right.plot(codes, errors, color="C0", linewidth=0.5, alpha=0.6)
    left.set_xlabel("code")
    left.set_ylabel("current into PD (nA)")
    right.set_xlabel("code")
    right.set_ylabel("endpoint INL (LSB)")
    right.axhline(1, color="0.5", linestyle="--", linewidth=0.8)
    right.axhline(-1, color="0.5", linestyle="--", linewidth=0.8)
    right.set_title(f"{len(paths)} samples at 70 C, worst {worst:.2f} LSB", fontsize=9)
    left.grid(alpha=0.3)
    right.grid(alpha=0.3)
    save(figure, os.path.join(out, "dac_inl.png"))


# ----------------------------------------------------------------------------
# Sequencer trace of the channel bench
# ----------------------------------------------------------------------------

def read_record(path):
    """The sequencer's record: time in ns and the outputs at each change."""
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if header[:4] != ["time_ns", "test", "code", "channel_reset"] or not rows:
        raise PlotError(f"{path}: not a sequencer record")
    try:
        return numpy.array([[float(word) for word in row[:4]] for row in rows])
    except ValueError:
        raise PlotError(f"{path}: not a number in the record") from None


def plot_sequencer(pyplot, run, out, corner="typical"):
    folder = os.path.join(run, "spec", "channel", corner)
    record = read_record(os.path.join(folder, "sequencer.txt"))
    events = numpy.loadtxt(os.path.join(folder, "channel.txt"))
    if events.ndim != 2 or events.shape[1] != 4:
        raise PlotError(f"{folder}/channel.txt: expected time, ON, OFF and VDDD")
    end = events[-1, 0]
    time = numpy.append(1e-9 * record[:, 0], end)
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.5, 4.0), sharex=True,
                                             gridspec_kw={"height_ratios": [3, 1]})
    upper.step(1e3 * time, numpy.append(record[:, 2], record[-1, 2]), where="post", color="C0")
    for start, stop, held in zip(time[:-1], time[1:], record[:, 3]):
        if held:
            upper.axvspan(1e3 * start, 1e3 * stop, color="0.85", linewidth=0)
    upper.set_ylabel("DAC code")
    upper.set_ylim(0, 63)
    upper.grid(alpha=0.3)
    lower.plot(1e3 * events[:, 0], events[:, 1], color="C3", label="ON")
    lower.plot(1e3 * events[:, 0], events[:, 2], color="C0", label="OFF")
    lower.set_ylabel("event (V)")
    lower.set_xlabel("time (ms), channel_reset shaded")
    lower.set_xlim(0.85, 1e3 * end)
    lower.legend(fontsize=8, loc="upper left")
    lower.grid(alpha=0.3)
    save(figure, os.path.join(out, "sequencer_trace.png"))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(description="datasheet curves from a sign-off run folder")
    parser.add_argument("run", nargs="?", default=os.path.join(ROOT, "build", "signoff", "gulpix"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    options = parser.parse_args(arguments)
    pyplot = load_pyplot()
    values = read_values(options.run)
    plot_thresholds(pyplot, values, options.out)
    plot_step(pyplot, options.run, options.out)
    plot_dac(pyplot, options.run, options.out)
    plot_sequencer(pyplot, options.run, options.out)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        sys.exit(1)
