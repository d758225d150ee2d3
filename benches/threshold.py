#!/usr/bin/env python3
# ============================================================================
# threshold.py   ON and OFF contrast thresholds by bisection of steps
# ============================================================================
"""Finds the contrast thresholds of the whole channel at 1 nA.

Each trial is one ngspice run from a fresh reset: the channel settles under a
forced reset, is released, and then sees one photocurrent step. A trial fires
when the event of the searched polarity appears before the window ends, and
fails if any event appears before the step. The run stops at its first event.
The threshold is the middle of the last bracket, so its error is half the
final bracket width.
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# trial timing, seconds
RELEASE = 60e-6
STEP = 120e-6
WINDOW = 240e-6
EDGE = 1e-6

# bisection brackets, contrast as a fraction
# A search starts in the narrow bracket about the thresholds of the design,
# 32 resolutions wide, which closes in five trials. A threshold outside it
# moves the search on into the rest of the wide bracket, which reaches far
# beyond the 15 to 25 % of the threshold rows, at a cost of eight trials more.
GUESSES = {"on": (0.186, 0.218), "off": (-0.218, -0.186)}
BRACKETS = {"on": (0.08, 0.33), "off": (-0.33, -0.08)}
RESOLUTION = 0.001


class SearchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def by_size(low, high):
    return (low, high) if abs(low) <= abs(high) else (high, low)


def halve(fires, low, high, resolution):
    """Halves a bracket, ordered by size of contrast, down to `resolution`
    without trying its ends. Returns the last bracket and whether its smaller
    and its larger end were tried on the way."""
    low_tried = high_tried = False

    # The margin absorbs rounding, so a width of 32 resolutions takes exactly
    # five trials.
    while abs(high - low) > resolution * (1 + 1e-9):
        middle = 0.5 * (low + high)
        if fires(middle):
            high, high_tried = middle, True
        else:
            low, low_tried = middle, True
    return low, high, low_tried, high_tried


def bisect(fires, low, high, resolution):
    """The step size where `fires` changes, for steps that fire above it in size.

    `low` and `high` bound the search by size of contrast: the smaller step in
    magnitude must not fire and the larger must. An end is tried only if the
    search closes on it, so the answer always lies between a step that was
    tried and stayed quiet and one that was tried and fired, and a threshold
    outside the bracket is an error and never a figure.
    """
    low, high = by_size(low, high)
    low, high, low_tried, high_tried = halve(fires, low, high, resolution)
    if not low_tried and fires(low):
        raise SearchError(f"a step of {low:+.3f} already fires: threshold below the bracket")
    if not high_tried and not fires(high):
        raise SearchError(f"a step of {high:+.3f} does not fire: threshold above the bracket")
    return 0.5 * (low + high)


def search(fires, guess, limits, resolution):
    """As bisect over `limits`, but halving the narrow bracket `guess` first.

    If the search closes on an end of the guess, that end is tried, and if
    the threshold lies beyond it, the part of `limits` on that side is
    bisected with the end as its known bound. The answer always lies between
    a quiet and a firing trial.
    """
    low, high = by_size(*guess)
    outer_low, outer_high = by_size(*limits)
    if not abs(outer_low) <= abs(low) < abs(high) <= abs(outer_high):
        raise SearchError(f"bracket {low:+.3f} to {high:+.3f} does not lie inside {outer_low:+.3f} to {outer_high:+.3f}")

    low, high, low_tried, high_tried = halve(fires, low, high, resolution)
    if not low_tried and fires(low):
        low, high, low_tried, _ = halve(fires, outer_low, low, resolution)
        if not low_tried and fires(low):
            raise SearchError(f"a step of {low:+.3f} already fires: threshold below the bracket")
    elif not high_tried and not fires(high):
        low, high, _, high_tried = halve(fires, high, outer_high, resolution)
        if not high_tried and not fires(high):
            raise SearchError(f"a step of {high:+.3f} does not fire: threshold above the bracket")
    return 0.5 * (low + high)


# ----------------------------------------------------------------------------
# One trial
# ----------------------------------------------------------------------------

def channel_bench(header, netlist, light):
    """A whole channel at 1 nA with the bench's sources, released from a forced
    reset at RELEASE, for a light waveform given as PWL points in nA."""
    return f""".include "{header}"
.include "{netlist}"
.include "{ROOT}/circuits/core.sp"
.include "{ROOT}/circuits/gulpix.sp"
.include "{ROOT}/benches/fixture.sp"

vsupply supply 0 {{vdd}}
vlogic  logic  0 {{vddd}}
rvdda   supply vdda 10
rvddr   supply vddr 10
rvddd   logic  vddd 10
xbias   ib_pr ib_sf ib_diff ib_on ib_off ib_rst vdda 0 bench_bias
vlight  light 0 pwl({light})
xpd     pd light 0 bench_photodiode
vreset  reset_in 0 pwl(0 {{vddd}} {RELEASE} {{vddd}} {RELEASE + 10e-9} 0)
vzero   zero_in  0 0
xinputs reset_in zero_in zero_in zero_in zero_in zero_in zero_in zero_in
+       reset test code0 code1 code2 code3 code4 code5 vddd 0 bench_inputs
xdut    vdda vddr vddd 0 pd vdda ib_pr ib_sf ib_diff ib_on ib_off ib_rst
+       test code0 code1 code2 code3 code4 code5 reset on off gulpix
con     on  0 5f
coff    off 0 5f
"""


def trial_deck(contrast, header, netlist):
    level = 1.0 + contrast
    return f"""gulpix threshold trial, step {contrast:+.5f}
{channel_bench(header, netlist, f"0 1 {STEP} 1 {STEP + EDGE} {level}")}
.csparam half = {{0.5*vddd}}
.control
save v(on) v(off) v(vddd)

* The run stops at the first event after the step, so a firing trial ends at
* its event. An event before the step fails the trial, and so does one of the
* other polarity.
stop when time > {STEP} when v(on) > $&half
stop when time > {STEP} when v(off) > $&half
tran 0.5u {STEP + WINDOW}

let settled = time ge {RELEASE + 20e-6} and time le {STEP}
let stepped = time ge {STEP}
let before_on = vecmax(v(on)*settled)
let before_off = vecmax(v(off)*settled)
let after_on = vecmax(v(on)*stepped)
let after_off = vecmax(v(off)*stepped)
let rail = mean(v(vddd))
print before_on before_off after_on after_off rail
.endc
.end
"""


VALUE = re.compile(r"^\s*(before_on|before_off|after_on|after_off|rail)\s*=\s*(\S+)", re.M)


def read_trial(text):
    """The five figures of a trial log; anything missing or unreadable is an error."""
    values = {}
    for name, number in VALUE.findall(text):
        try:
            values[name] = float(number)
        except ValueError:
            raise SearchError(f"unreadable {name} = {number}") from None
        if values[name] != values[name] or abs(values[name]) == float("inf"):
            raise SearchError(f"{name} is not finite")
    missing = {"before_on", "before_off", "after_on", "after_off", "rail"} - set(values)
    if missing:
        raise SearchError(f"trial log lacks {', '.join(sorted(missing))}")
    return values


def judge(values, polarity):
    """Whether a trial fired in the searched polarity, from its five figures."""
    half = 0.5 * values["rail"]
    if values["rail"] <= 0:
        raise SearchError("logic rail not found")
    if values["before_on"] > half or values["before_off"] > half:
        raise SearchError("an event fired before the step")
    wrong = "off" if polarity == "on" else "on"
    if values[f"after_{wrong}"] > half:
        raise SearchError(f"the step fired a {wrong.upper()} event")
    return values[f"after_{polarity}"] > half


class Channel:
    """Runs trials of the transistor channel through ngspice."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist, self.count = folder, header, netlist, 0

    def fires(self, polarity, contrast):
        self.count += 1
        name = os.path.join(self.folder, f"trial_{polarity}_{self.count:02d}")
        with open(name + ".sp", "w") as handle:
            handle.write(trial_deck(contrast, self.header, self.netlist))
        done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.folder, capture_output=True, text=True)
        with open(name + ".log", "w") as handle:
            handle.write(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"(?mi)^\s*error|timestep too small|simulation\(s\) aborted", done.stdout + done.stderr):
            raise SearchError(f"ngspice failed on {name}.sp, see {name}.log")
        fired = judge(read_trial(done.stdout), polarity)
        print(f"trial {polarity} {contrast:+.5f}: {'fires' if fired else 'quiet'}", file=sys.stderr)
        return fired


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(description="contrast thresholds by bisection")
    parser.add_argument("--polarity", choices=("on", "off", "both"), default="both")
    options = parser.parse_args(arguments)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise SearchError(f"{missing.args[0]} is not set") from None
    polarities = ("on", "off") if options.polarity == "both" else (options.polarity,)

    # The ON and OFF searches share nothing, so they run side by side, each
    # with one ngspice run at a time, to halve the bench's wall time.
    def threshold(polarity):
        channel = Channel(folder, header, netlist)
        return search(lambda contrast: channel.fires(polarity, contrast), GUESSES[polarity], BRACKETS[polarity],
                      RESOLUTION)

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(polarities)) as pool:
        found = list(pool.map(threshold, polarities))
    for polarity, value in zip(polarities, found):
        print(f"{polarity}_pct = {100 * value:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SearchError as error:
        print(f"threshold.py: {error}", file=sys.stderr)
        sys.exit(1)
