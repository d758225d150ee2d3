#!/usr/bin/env python3
# ============================================================================
# fit.py   model parameters from block runs at one corner
# ============================================================================
"""Fits every parameter of model/gulpix_model.sv from short ngspice runs.

The runs include $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so they use the
extracted core and the schematic blocks of the corner that signoff gives.
Every measurement raises FitError when its data are missing or cannot be
judged, so a fit never falls back on a default value.
"""

import math
import os
import re
import subprocess
import sys

import numpy

from benches.measure import MeasureError, read_columns
from benches.threshold import RELEASE, channel_bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

I_REF = 1e-9

# photoreceptor runs
SWEEP_CURRENTS = (0.8e-9, 1.3e-9, 0.05e-9)
AC_CURRENTS = {"1n": 1e-9, "10n": 10e-9}

# channel run, seconds and light levels relative to 1 nA
LIGHT_STEP = 30e-6
SMALL_STEP = 160e-6
LARGE_STEP = 320e-6
CHANNEL_END = 400e-6
LEVELS = (1.0, 1.1, 1.1 * 1.14, 1.1 * 1.14 * 1.5)
EDGE = 1e-6
SAMPLE = 0.1e-6

# The run stops just after the ON pulse, which is high at PULSE_HIGH at every
# corner, so no time point is spent on the release that follows it.
PULSE_HIGH = LARGE_STEP + 20e-6
TAIL = 0.5e-6

# The switch counts as open once VDIFF and FG part by this much.
OPEN_SPLIT = 1e-3

# comparator sweep about the reset level, volts
SWEEP_SPAN = 0.2
SWEEP_STEP = 0.5e-3


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_table(path, columns):
    """The rows of a wrdata file, each with exactly `columns` finite numbers."""
    try:
        return read_columns(path, columns)
    except MeasureError as error:
        raise FitError(str(error)) from None


def read_values(text, names):
    """Figures printed as "name = number"; each must appear once and be finite."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise FitError(f"{name} printed {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise FitError(f"unreadable {name} = {found[0]}") from None
        if not math.isfinite(value):
            raise FitError(f"{name} is not finite")
        values[name] = value
    return values


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def _vectors(*arrays, least=2):
    arrays = [numpy.asarray(array) for array in arrays]
    if any(array.shape != arrays[0].shape or array.ndim != 1 for array in arrays):
        raise FitError("waveforms of unequal length")
    if arrays[0].size < least:
        raise FitError(f"{arrays[0].size} points, at least {least} needed")
    if not all(numpy.all(numpy.isfinite(array)) for array in arrays):
        raise FitError("a value is not finite")
    return arrays


def log_slope(currents, volts, reference=I_REF):
    """Level at `reference` and slope per e-fold of a voltage that is logarithmic in current."""
    currents, volts = _vectors(currents, volts, least=3)
    currents, volts = currents.astype(float), volts.astype(float)
    if numpy.any(currents <= 0):
        raise FitError("currents must be positive")
    slope, level = numpy.polyfit(numpy.log(currents / reference), volts, 1)
    return float(level), float(slope)


def line_fit(inputs, outputs):
    """Slope and intercept of a straight line through the points."""
    inputs, outputs = _vectors(inputs, outputs, least=3)
    if numpy.ptp(inputs) <= 0:
        raise FitError("inputs do not vary")
    slope, intercept = numpy.polyfit(inputs.astype(float), outputs.astype(float), 1)
    return float(slope), float(intercept)


def two_pole(frequency, response):
    """Gain, natural frequency (Hz), damping and zero time constant (s) of a low-pass response.

    The response is fitted as H0 (1 + s tz) / (1 + 2 zeta s / wn + s^2 / wn^2)
    by linear least squares up to three times the -3 dB frequency. A negative
    tz is a right half-plane zero, as Miller feedforward gives.
    """
    frequency, response = _vectors(frequency, response, least=8)
    frequency, response = frequency.astype(float), response.astype(complex)
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError("frequencies must be positive and rise")
    scale = abs(response[0])
    if scale == 0:
        raise FitError("no response at the lowest frequency")
    normal = response / scale
    below = numpy.nonzero(numpy.abs(normal) < 2 ** -0.5)[0]
    if below.size == 0:
        raise FitError("the response never falls by 3 dB")
    corner = frequency[below[0]]
    chosen = frequency <= 3 * corner
    if numpy.count_nonzero(chosen) < 6:
        raise FitError("fewer than six points below three times the -3 dB frequency")
    s = 1j * frequency[chosen] / corner
    h = normal[chosen]
    matrix = numpy.vstack([numpy.ones_like(s), s, -s * h, -s * s * h]).T
    stacked = numpy.vstack([matrix.real, matrix.imag])
    target = numpy.concatenate([h.real, h.imag])
    gain, lead, first, second = numpy.linalg.lstsq(stacked, target, rcond=None)[0]
    if not (second > 0 and first > 0 and gain != 0):
        raise FitError(f"not a stable two-pole response (a1 {first:.3g}, a2 {second:.3g})")
    return {
        "gain": float(gain * scale),
        "natural_hz": float(corner / math.sqrt(second)),
        "damping": float(first / (2 * math.sqrt(second))),
        "zero_s": float(lead / gain / (2 * math.pi * corner)),
    }


def first_order(frequency, ratio, highest):
    """Gain and time constant of G / (1 + s tau), from the points up to `highest` Hz."""
    frequency, ratio = _vectors(frequency, ratio, least=3)
    chosen = frequency <= highest
    if numpy.count_nonzero(chosen) < 3:
        raise FitError(f"fewer than three points below {highest:.3g} Hz")
    inverse = 1 / ratio[chosen].astype(complex)
    omega = 2 * math.pi * frequency[chosen]
    gain = 1 / inverse.real[0]
    tau = float(numpy.sum(omega * inverse.real * inverse.imag) / numpy.sum((omega * inverse.real) ** 2))
    if not (tau > 0 and math.isfinite(gain)):
        raise FitError(f"time constant {tau:.3g} s is not positive")
    return float(gain), tau


def crossings(axis, values, level, rising=True):
    """Every point where `values` passes `level` in the given direction, interpolated."""
    axis, values = _vectors(axis, values)
    if numpy.any(numpy.diff(axis) < 0):
        raise FitError("the axis must not run backwards")
    above = values > level
    starts = numpy.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    found = []
    for index in starts:
        share = (level - values[index]) / (values[index + 1] - values[index])
        found.append(float(axis[index] + share * (axis[index + 1] - axis[index])))
    return found


def crossing(axis, values, level, rising=True, after=None):
    """The first crossing of `level` in the given direction, after `after` if given."""
    found = [point for point in crossings(axis, values, level, rising) if after is None or point > after]
    if not found:
        direction = "rises" if rising else "falls"
        raise FitError(f"the waveform never {direction} through {level:.4g}" + (f" after {after:.4g}" if after is not None else ""))
    return found[0]


def window_mean(time, values, start, end):
    time, values = _vectors(time, values)
    chosen = (time >= start) & (time < end)
    if not numpy.any(chosen):
        raise FitError(f"no samples from {start:.4g} to {end:.4g}")
    return float(numpy.mean(values[chosen]))


def lag_fit(time, output, drive, start, end, output_base, drive_base):
    """Gain and time constant of tau d(out)/dt = gain (drive - drive_base) - (out - output_base).

    The fit is a linear regression over [start, end) of evenly sampled data,
    so it needs no assumption about the shape of the drive.
    """
    time, output, drive = _vectors(time, output, drive, least=10)
    slope = numpy.gradient(output, time)
    chosen = (time >= start) & (time < end)
    if numpy.count_nonzero(chosen) < 10:
        raise FitError(f"fewer than ten samples from {start:.4g} to {end:.4g}")
    matrix = numpy.vstack([drive[chosen] - drive_base, -slope[chosen]]).T
    gain, tau = numpy.linalg.lstsq(matrix, output[chosen] - output_base, rcond=None)[0]
    if not tau > 0:
        raise FitError(f"time constant {tau:.3g} s is not positive")
    return float(gain), float(tau)


def coupling_fit(time, output, drive, start, end, output_base):
    """Coupling k and time constant of d(out)/dt = k d(drive)/dt - (out - output_base) / tau."""
    time, output, drive = _vectors(time, output, drive, least=10)
    output_slope = numpy.gradient(output, time)
    drive_slope = numpy.gradient(drive, time)
    chosen = (time >= start) & (time < end)
    if numpy.count_nonzero(chosen) < 10:
        raise FitError(f"fewer than ten samples from {start:.4g} to {end:.4g}")
    matrix = numpy.vstack([drive_slope[chosen], -(output[chosen] - output_base)]).T
    coupling, rate = numpy.linalg.lstsq(matrix, output_slope[chosen], rcond=None)[0]
    if not rate > 0:
        raise FitError(f"decay rate {rate:.3g} per second is not positive")
    return float(coupling), float(1 / rate)


def power_exponent(low, high, ratio):
    """Exponent p of y = c x^p through two values taken a factor `ratio` apart in x."""
    if not (low > 0 and high > 0 and ratio > 1):
        raise FitError(f"cannot take a power law through {low:.4g} and {high:.4g}")
    return math.log(high / low) / math.log(ratio)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

BIAS = """vsupply supply  0       {vdd}
vlogic  logic   0       {vddd}
rvdda   supply  vdda    10
rvddr   supply  vddr    10
rvddd   logic   vddd    10
xbias   ib_pr ib_sf ib_diff ib_on ib_off ib_rst vdda 0 gulpix_bias
ipr     ib_pr   0       20n
rpr     ib_pr   0       10g
isf     vdda    ib_sf   10n
rsf     vdda    ib_sf   10g
idiff   vdda    ib_diff 20n
rdiff   vdda    ib_diff 10g
ion     vdda    ib_on   10n
ron     vdda    ib_on   10g
ioff    vdda    ib_off  10n
roff    vdda    ib_off  10g
irst    vdda    ib_rst  5n
rrst    vdda    ib_rst  10g
"""

# core held in reset by RESET_A, with the DAC parked at code 0
# The DAC's start-up detector is hinted low, as in the loop-gain benches,
# whose operating point failed at slow_cold without it.
CORE = """vlow    low     0       0
xcore   pd vdda vpr vpr vsf fg vdiff vdiff con coff rst_b vddr on off out dump low vddr
+       ib_pr ib_sf ib_diff ib_on ib_off ib_rst vdda vddr vddd 0 gulpix_core
xdac    low vddr low vddr low vddr low vddr low vddr low vddr out dump ramp ramp
+       ib_off ib_sf ib_pr vdda vddr 0 gulpix_dac
.nodeset v(xdac.hstart)=0
"""


def photoreceptor_deck(header, netlist):
    low, high, step = SWEEP_CURRENTS
    lines = [
        "gulpix model fit: photoreceptor and follower, differencer in reset",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        BIAS,
        f"iph     pd      0       dc {I_REF:g} ac 1",
        "cpd     pd      0       100f",
        CORE,
        ".control",
        "set wr_singlescale",
        f"dc iph {low:g} {high:g} {step:g}",
        "wrdata pr_dc.txt v(vpr) v(vsf) v(pd) v(vdiff)",
    ]
    for name, current in AC_CURRENTS.items():
        lines += [f"alter iph dc = {current:g}", "ac dec 20 100 100meg", f"wrdata pr_ac_{name}.txt v(vpr) v(vsf)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def inner_net(netlist, instance, net):
    """The probe name of a net inside a block of the core, in the schematic or the extraction.

    The extraction is flat, and names the net INSTANCE_NET inside the core.
    """
    if not os.path.isfile(netlist):
        raise FitError(f"{netlist}: no such file")
    flat = f"{instance}_{net}".lower()
    with open(netlist) as handle:
        if re.search(rf"(?i)(^|\s){re.escape(flat)}(\s|$)", handle.read(), re.MULTILINE):
            return f"xcore.{flat}"
    return f"xcore.{instance}.{net}".lower()


def comparator_deck(header, netlist, centre):
    # RESET_A is held high so the latches of the reset loop stay defined at
    # every point of the sweep; their input inverters are what is read.
    set_on_b, trip_off = inner_net(netlist, "xreset", "set_on_b"), inner_net(netlist, "xreset", "trip_off")
    return "\n".join([
        "gulpix model fit: comparator trip points from a sweep of VDIFF",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        BIAS,
        f"iph     pd      0       {I_REF:g}",
        "cpd     pd      0       100f",
        f"vvdiff  vdiff   0       {centre:.6f}",
        CORE,
        "",
        ".control",
        "set wr_singlescale",
        f"dc vvdiff {centre - SWEEP_SPAN:.6f} {centre + SWEEP_SPAN:.6f} {SWEEP_STEP:g}",
        f"wrdata comparators.txt v({set_on_b}) v({trip_off}) v(vddr)",
        ".endc",
        ".end",
        "",
    ])


def dac_deck(header, netlist, pd_level):
    lines = [
        "gulpix model fit: DAC bit currents at the photodiode level",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        BIAS,
        f"vout    out     0       {pd_level:.6f}",
    ]
    for bit in range(6):
        lines += [f"vb{bit}     b{bit}      0       0", f"vb{bit}b    b{bit}b     0       {{vdd}}"]
    lines += [
        "xdac    b0 b0b b1 b1b b2 b2b b3 b3b b4 b4b b5 b5b out dump ramp ramp",
        "+       ib_off ib_sf ib_pr vdda vddr 0 gulpix_dac",
        "",
        ".control",
        "setplot const",
        "let high = 0",
        "op",
        "let dac_zero = -i(vout)",
        "let const.high = v(vddr)",
        "print dac_zero",
    ]
    for bit in range(6):
        lines += [
            f"alter vb{bit} dc = $&const.high",
            f"alter vb{bit}b dc = 0",
            "op",
            f"let dac_bit{bit} = -i(vout)",
            f"print dac_bit{bit}",
            f"alter vb{bit} dc = 0",
            f"alter vb{bit}b dc = $&const.high",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def channel_deck(header, netlist):
    light = [(0, LEVELS[0])]
    for moment, level in zip((LIGHT_STEP, SMALL_STEP, LARGE_STEP), LEVELS[1:]):
        light += [(moment, light[-1][1]), (moment + EDGE, level)]
    points = " ".join(f"{moment:.6g} {level:.6f}" for moment, level in light)
    return f"""gulpix model fit: whole channel through reset, release, a small step and an event
{channel_bench(header, netlist, points)}
.csparam half = {{0.5*vddd}}
.control
save v(reset) v(xdut.vsf) v(xdut.fg) v(xdut.vdiff) v(on) v(off) v(vddd)

* end of the ON pulse
* The first stop comes at the first time point past the falling edge. The
* run goes on for a few samples more, so the sample grid holds the edge.
stop when time > {PULSE_HIGH:g} when v(on) < $&half
tran {SAMPLE:g} {CHANNEL_END:g}
let tail = time[length(time) - 1] + {TAIL:g}
delete all
stop when time > $&tail
resume

* linearize fills its grid up to the analysis end with zeros, so the run's
* own end is printed for the fit, which drops that padding.
let run_end = time[length(time) - 1]
print run_end
unlet tail run_end
linearize
set wr_singlescale
wrdata channel.txt v(reset) v(xdut.vsf) v(xdut.fg) v(xdut.vdiff) v(on) v(off) v(vddd)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

FAILED = re.compile(r"(?mi)^\s*error|timestep too small|simulation\(s\) aborted")


def run_deck(folder, name, text):
    """Runs one deck in `folder` and returns its log; any ngspice failure is an error."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0 or FAILED.search(log):
        raise FitError(f"ngspice failed on {name}.sp, see {name}.log")
    return log


# ----------------------------------------------------------------------------
# Fits of each run
# ----------------------------------------------------------------------------

def fit_photoreceptor(folder):
    sweep = read_table(os.path.join(folder, "pr_dc.txt"), 5)
    current, vpr, vsf, pd, vdiff = sweep.T
    if sweep.shape[0] < 5:
        raise FitError("the photocurrent sweep has fewer than five points")
    vpr_ref, slope = log_slope(current, vpr)
    sf_gain, _ = line_fit(vpr, vsf)
    vsf_ref, _ = log_slope(current, vsf)
    reference = int(numpy.argmin(numpy.abs(current - I_REF)))
    if abs(current[reference] / I_REF - 1) > 1e-3:
        raise FitError(f"the photocurrent sweep does not pass through {I_REF:g} A")

    responses = {}
    for name in AC_CURRENTS:
        data = read_table(os.path.join(folder, f"pr_ac_{name}.txt"), 5)
        responses[name] = (data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4])
    low = two_pole(*responses["1n"][:2])
    high = two_pole(*responses["10n"][:2])
    ratio = AC_CURRENTS["10n"] / AC_CURRENTS["1n"]

    # follower lag, read well below the photoreceptor poles
    frequency, vpr_response, vsf_response = responses["1n"]
    _, sf_tau = first_order(frequency, vsf_response / vpr_response, 0.2 * low["natural_hz"])
    return {
        "VPR_REF": vpr_ref,
        "PR_SLOPE": slope,
        "PR_FREQ": low["natural_hz"],
        "PR_FREQ_EXP": power_exponent(low["natural_hz"], high["natural_hz"], ratio),
        "PR_DAMPING": low["damping"],
        "PR_DAMPING_EXP": power_exponent(low["damping"], high["damping"], ratio),
        "PR_ZERO_TAU": low["zero_s"],
        "VSF_REF": vsf_ref,
        "SF_GAIN": sf_gain,
        "SF_TAU": sf_tau,
    }, {"pd_level": float(pd[reference]), "diode_level": float(vdiff[reference]),
        "pr_freq_10n": high["natural_hz"], "pr_damping_10n": high["damping"]}


def fit_comparators(folder, reset_level):
    data = read_table(os.path.join(folder, "comparators.txt"), 4)
    vdiff, set_on_b, trip_off, vdda = data.T
    half = 0.5 * float(numpy.median(vdda))
    found = {}
    for name, values in (("ON_TRIP", set_on_b), ("OFF_TRIP", trip_off)):
        points = crossings(vdiff, values, half, rising=True)
        if len(points) != 1:
            raise FitError(f"{name.lower()}: {len(points)} rising crossings in the sweep, expected one")
        found[name] = points[0] - reset_level
    if not found["ON_TRIP"] < 0 < found["OFF_TRIP"]:
        raise FitError(f"trip points {found['ON_TRIP']:+.4f} and {found['OFF_TRIP']:+.4f} V do not straddle the reset level")
    return found


def fit_dac(log):
    names = ["dac_zero"] + [f"dac_bit{bit}" for bit in range(6)]
    values = read_values(log, names)
    weights = {f"BIT{bit}": values[f"dac_bit{bit}"] - values["dac_zero"] for bit in range(6)}
    for bit in range(6):
        nominal = 25e-12 * 2 ** bit
        if not 0.5 * nominal < weights[f"BIT{bit}"] < 2 * nominal:
            raise FitError(f"bit {bit} gives {weights[f'BIT{bit}']:.4g} A against {nominal:.4g} A nominal")
    weights["DAC_ZERO"] = values["dac_zero"]
    return weights


def fit_channel(folder, end):
    """Parameters of the channel run, whose sample grid is read up to one
    sample short of `end`, the last time point of the run."""
    data = read_table(os.path.join(folder, "channel.txt"), 8)
    data = data[data[:, 0] <= end - SAMPLE]
    time, reset, vsf, fg, vdiff, on, off, vddd = data.T
    half = 0.5 * float(numpy.median(vddd))
    if numpy.any(vddd < half):
        raise FitError("the logic rail drops out in the channel run")

    # events: none before the large step, then exactly one ON pulse
    if crossings(time, off, half):
        raise FitError("the channel run gave an OFF event")
    on_rises = crossings(time, on, half)
    if len(on_rises) != 1 or on_rises[0] < LARGE_STEP:
        raise FitError(f"the channel run gave {len(on_rises)} ON events, expected one after the large step")
    width = crossing(time, on, half, rising=False, after=on_rises[0]) - on_rises[0]

    # reset: level, coupling of VSF onto FG and its decay
    reset_level = window_mean(time, vdiff, RELEASE - 10e-6, RELEASE - 0.1e-6)
    before = window_mean(time, vdiff, LIGHT_STEP - 10e-6, LIGHT_STEP)
    coupling, reset_tau = coupling_fit(time, vdiff, vsf, LIGHT_STEP, RELEASE - 0.5e-6, before)

    # release: delay to the switch opening, and the offset it leaves
    fall = crossing(time, reset, half, rising=False, after=RELEASE - 1e-6)
    opened = crossing(time, numpy.abs(vdiff - fg), OPEN_SPLIT, rising=True, after=fall)
    released = window_mean(time, vdiff, SMALL_STEP - 10e-6, SMALL_STEP)
    stored = window_mean(time, vsf, SMALL_STEP - 10e-6, SMALL_STEP)

    # differencer: gain and closed-loop time constant from the small step
    gain, tau = lag_fit(time, vdiff, vsf, SMALL_STEP, LARGE_STEP - 2e-6, released, stored)
    return {
        "DIFF_GAIN": gain,
        "DIFF_TAU": tau,
        "RESET_LEVEL": reset_level,
        "RESET_OFFSET": released - reset_level,
        "RESET_TAU": reset_tau,
        "RESET_COUPLING": coupling,
        "RESET_WIDTH": width,
        "RELEASE_DELAY": opened - fall,
    }


# ----------------------------------------------------------------------------
# Whole fit
# ----------------------------------------------------------------------------

def fit(folder, header, netlist, report=None):
    """Runs the block decks one after another in `folder` and returns the model parameters."""
    report = report or (lambda text: print(text, file=sys.stderr))
    parameters = {"I_REF": I_REF}

    run_deck(folder, "fit_photoreceptor", photoreceptor_deck(header, netlist))
    photoreceptor, levels = fit_photoreceptor(folder)
    parameters.update(photoreceptor)
    report("fit: photoreceptor and follower done")

    log = run_deck(folder, "fit_channel", channel_deck(header, netlist))
    parameters.update(fit_channel(folder, read_values(log, ["run_end"])["run_end"]))
    report("fit: channel done")

    run_deck(folder, "fit_comparators", comparator_deck(header, netlist, levels["diode_level"]))
    parameters.update(fit_comparators(folder, parameters["RESET_LEVEL"]))
    report("fit: comparators done")

    log = run_deck(folder, "fit_dac", dac_deck(header, netlist, levels["pd_level"]))
    parameters.update(fit_dac(log))
    report("fit: DAC done")

    for name, value in parameters.items():
        if not math.isfinite(value):
            raise FitError(f"{name} is not finite")
    return parameters, levels


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name:16s} {value:.9g}\n")


def read_parameters(path):
    if not os.path.isfile(path):
        raise FitError(f"{path}: no such file")
    parameters = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 or not re.fullmatch(r"[A-Z][A-Z0-9_]*", words[0]):
                raise FitError(f"{path}:{number}: expected NAME VALUE")
            try:
                value = float(words[1])
            except ValueError:
                raise FitError(f"{path}:{number}: not a number: {words[1]}") from None
            if not math.isfinite(value) or words[0] in parameters:
                raise FitError(f"{path}:{number}: {words[0]} is not finite or given twice")
            parameters[words[0]] = value
    if not parameters:
        raise FitError(f"{path}: no parameters")
    return parameters


def figures(parameters, levels):
    """The fitted parameters in readable units, as "name = value" lines."""
    scaled = [
        ("vpr_ref_v", parameters["VPR_REF"], 1),
        ("pr_slope_mv", parameters["PR_SLOPE"], 1e3),
        ("pr_freq_khz", parameters["PR_FREQ"], 1e-3),
        ("pr_damping", parameters["PR_DAMPING"], 1),
        ("pr_freq_10n_khz", levels["pr_freq_10n"], 1e-3),
        ("pr_damping_10n", levels["pr_damping_10n"], 1),
        ("pr_zero_tau_ns", parameters["PR_ZERO_TAU"], 1e9),
        ("vsf_ref_v", parameters["VSF_REF"], 1),
        ("sf_gain", parameters["SF_GAIN"], 1),
        ("sf_tau_us", parameters["SF_TAU"], 1e6),
        ("diff_gain", parameters["DIFF_GAIN"], 1),
        ("diff_tau_us", parameters["DIFF_TAU"], 1e6),
        ("reset_level_v", parameters["RESET_LEVEL"], 1),
        ("reset_offset_mv", parameters["RESET_OFFSET"], 1e3),
        ("reset_tau_us", parameters["RESET_TAU"], 1e6),
        ("reset_coupling", parameters["RESET_COUPLING"], 1),
        ("on_trip_mv", parameters["ON_TRIP"], 1e3),
        ("off_trip_mv", parameters["OFF_TRIP"], 1e3),
        ("reset_width_us", parameters["RESET_WIDTH"], 1e6),
        ("release_delay_us", parameters["RELEASE_DELAY"], 1e6),
    ]
    scaled += [(f"dac_bit{bit}_pa", parameters[f"BIT{bit}"], 1e12) for bit in range(6)]
    scaled += [("dac_zero_pa", parameters["DAC_ZERO"], 1e12)]
    return [f"{name} = {value * factor:.5g}" for name, value, factor in scaled]
