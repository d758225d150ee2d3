#!/usr/bin/env python3
# ============================================================================
# threshold.py   ON and OFF contrast thresholds by bisection of steps
# ============================================================================
"""Finds the contrast thresholds of the whole channel at 1 nA.

Each trial is one ngspice run from a fresh reset: the channel settles under a
forced reset, is released, and then sees one photocurrent step. A trial fires
when the event of the searched polarity appears before the window ends, and
fails if any event appears before the step. The threshold is the middle of the
last bracket, so its error is half the final bracket width.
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
# Both reach far beyond the 15 to 25 % of the threshold rows, and a width of
# 0.25 closes to the resolution in eight trials.
BRACKETS = {"on": (0.08, 0.33), "off": (-0.33, -0.08)}
RESOLUTION = 0.001


class SearchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def bisect(fires, low, high, resolution):
    """The step size where `fires` changes, for steps that fire above it in size.

    `low` and `high` bound the search by size of contrast: the smaller step in
    magnitude must not fire and the larger must. An end is tried only if the
    search closes on it, so the answer always lies between a step that was
    tried and stayed quiet and one that was tried and fired, and a threshold
    outside the bracket is an error and never a figure.
    """
    if abs(low) > abs(high):
        low, high = high, low
    quiet, fired = None, None
    while abs(high - low) > resolution:
        middle = 0.5 * (low + high)
        if fires(middle):
            high = fired = middle
        else:
            low = quiet = middle
    if quiet is None and fires(low):
        raise SearchError(f"a step of {low:+.3f} already fires: threshold below the bracket")
    if fired is None and not fires(high):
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
.control
save v(on) v(off) v(vddd)
tran 0.5u {STEP + WINDOW}
meas tran before_on  max v(on)  from={RELEASE + 20e-6} to={STEP}
meas tran before_off max v(off) from={RELEASE + 20e-6} to={STEP}
meas tran after_on   max v(on)  from={STEP} to={STEP + WINDOW}
meas tran after_off  max v(off) from={STEP} to={STEP + WINDOW}
meas tran rail       avg v(vddd) from=0 to={STEP}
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
    def search(polarity):
        channel = Channel(folder, header, netlist)
        low, high = BRACKETS[polarity]
        return bisect(lambda contrast: channel.fires(polarity, contrast), low, high, RESOLUTION)

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(polarities)) as pool:
        found = list(pool.map(search, polarities))
    for polarity, value in zip(polarities, found):
        print(f"{polarity}_pct = {100 * value:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SearchError as error:
        print(f"threshold.py: {error}", file=sys.stderr)
        sys.exit(1)
