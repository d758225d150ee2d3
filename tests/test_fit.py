# ============================================================================
# test_fit.py   known answers for the model fit measurements
# ============================================================================

import math
import os

import numpy
import pytest

from model import fit
from model.fit import FitError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def two_pole_response(frequency, gain, natural, damping, zero=0.0):
    s = 2j * math.pi * frequency
    omega = 2 * math.pi * natural
    return gain * (1 + s * zero) / (1 + 2 * damping * s / omega + (s / omega) ** 2)


FREQUENCY = numpy.logspace(2, 8, 121)


# ----------------------------------------------------------------------------
# Photoreceptor response
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("natural, damping", [(190e3, 1.7), (590e3, 0.64), (40e3, 0.3)])
def test_two_pole_recovers_frequency_and_damping(natural, damping):
    found = fit.two_pole(FREQUENCY, two_pole_response(FREQUENCY, 3.2e7, natural, damping))
    assert found["natural_hz"] == pytest.approx(natural, rel=0.01)
    assert found["damping"] == pytest.approx(damping, rel=0.01)
    assert found["gain"] == pytest.approx(3.2e7, rel=0.01)
    assert abs(found["zero_s"]) < 1e-3 / natural


def test_two_pole_finds_a_right_half_plane_zero_and_the_gain_sign():
    found = fit.two_pole(FREQUENCY, two_pole_response(FREQUENCY, -2.5e7, 590e3, 0.64, zero=-167e-9))
    assert found["zero_s"] == pytest.approx(-167e-9, rel=0.01)
    assert found["gain"] == pytest.approx(-2.5e7, rel=0.01)
    assert found["natural_hz"] == pytest.approx(590e3, rel=0.01)
    assert found["damping"] == pytest.approx(0.64, rel=0.01)


def test_two_pole_rejects_bad_data():
    response = two_pole_response(FREQUENCY, 1.0, 190e3, 1.7)
    with pytest.raises(FitError):
        fit.two_pole(FREQUENCY[:5], response[:5])
    broken = response.copy()
    broken[40] = numpy.nan
    with pytest.raises(FitError):
        fit.two_pole(FREQUENCY, broken)
    with pytest.raises(FitError):
        fit.two_pole(FREQUENCY, numpy.ones_like(FREQUENCY))
    with pytest.raises(FitError):
        fit.two_pole(FREQUENCY[::-1], response[::-1])


def test_first_order_lag():
    ratio = 0.79 / (1 + 2j * math.pi * FREQUENCY * 1.03e-6)
    gain, tau = fit.first_order(FREQUENCY, ratio, 40e3)
    assert gain == pytest.approx(0.79, rel=0.01)
    assert tau == pytest.approx(1.03e-6, rel=0.01)
    with pytest.raises(FitError):
        fit.first_order(FREQUENCY, ratio, 110)


def test_log_slope_and_its_sign():
    currents = numpy.linspace(0.8e-9, 1.3e-9, 11)
    level, slope = fit.log_slope(currents, 1.1024 + 0.03224 * numpy.log(currents / 1e-9))
    assert slope == pytest.approx(0.03224, rel=1e-6)
    assert level == pytest.approx(1.1024, abs=1e-9)
    _, falling = fit.log_slope(currents, 0.5 - 0.026 * numpy.log(currents / 1e-9))
    assert falling == pytest.approx(-0.026, rel=1e-6)


def test_log_slope_rejects_bad_data():
    with pytest.raises(FitError):
        fit.log_slope([1e-9, 0.0, 2e-9], [1.0, 1.1, 1.2])
    with pytest.raises(FitError):
        fit.log_slope([1e-9, 2e-9, 3e-9], [1.0, 1.1])
    with pytest.raises(FitError):
        fit.log_slope([1e-9, 2e-9], [1.0, 1.1])


def test_power_exponent():
    assert fit.power_exponent(190e3, 190e3 * math.sqrt(10), 10) == pytest.approx(0.5)
    assert fit.power_exponent(1.7, 0.64, 10) == pytest.approx(math.log10(0.64 / 1.7))
    with pytest.raises(FitError):
        fit.power_exponent(0.0, 1.0, 10)


# ----------------------------------------------------------------------------
# Differencer and reset
# ----------------------------------------------------------------------------

def lag_case(gain, tau, start=10e-6, rise=2e-6):
    time = numpy.arange(0, 150e-6, 0.1e-6)
    drive = 0.505 + 3.4e-3 * (1 - numpy.exp(-numpy.clip(time - start, 0, None) / rise))
    output = numpy.empty_like(time)
    value, fine = 1.3028, 1e-9
    for index, moment in enumerate(time):
        output[index] = value
        for _ in range(100):
            level = 0.505 + 3.4e-3 * (1 - math.exp(-max(moment - start, 0) / rise))
            value += fine / tau * (1.3028 + gain * (level - 0.505) - value)
            moment += fine
    return time, output, drive


@pytest.mark.parametrize("gain, tau", [(-19.9, 4.3e-6), (-9.8, 8.6e-6)])
def test_lag_fit_recovers_gain_and_time_constant(gain, tau):
    time, output, drive = lag_case(gain, tau)
    found_gain, found_tau = fit.lag_fit(time, output, drive, 10e-6, 150e-6, 1.3028, 0.505)
    assert found_gain == pytest.approx(gain, rel=0.01)
    assert found_tau == pytest.approx(tau, rel=0.01)


def test_lag_fit_rejects_too_few_samples():
    time, output, drive = lag_case(-19.9, 4.3e-6)
    with pytest.raises(FitError):
        fit.lag_fit(time, output, drive, 10e-6, 10.5e-6, 1.3028, 0.505)


def test_coupling_fit():
    fine = numpy.arange(0, 40e-6, 1e-9)
    drive = 2.4e-3 * (1 - numpy.exp(-numpy.clip(fine - 5e-6, 0, None) / 3e-6))
    output = numpy.zeros_like(fine)
    for index in range(1, fine.size):
        output[index] = output[index - 1] + 0.71 * (drive[index] - drive[index - 1]) - 1e-9 / 1.08e-6 * output[index - 1]
    time, output, drive = fine[::100], output[::100], drive[::100]
    coupling, tau = fit.coupling_fit(time, output + 1.3116, drive, 5e-6, 40e-6, 1.3116)
    assert coupling == pytest.approx(0.71, rel=0.01)
    assert tau == pytest.approx(1.08e-6, rel=0.01)
    growing = 1.3116 + 1e-3 * numpy.exp(time / 5e-6)
    with pytest.raises(FitError):
        fit.coupling_fit(time, growing, 0 * drive, 5e-6, 40e-6, 1.3116)


# ----------------------------------------------------------------------------
# Crossings, events and trip points
# ----------------------------------------------------------------------------

def test_crossing_takes_the_right_edge():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    values = numpy.array([0.0, 0.0, 1.2, 1.2, 0.0, 1.2, 1.2])
    assert fit.crossing(time, values, 0.6, rising=True) == pytest.approx(1.5)
    assert fit.crossing(time, values, 0.6, rising=False) == pytest.approx(3.5)
    assert fit.crossing(time, values, 0.6, rising=True, after=2.0) == pytest.approx(4.5)
    with pytest.raises(FitError):
        fit.crossing(time, values, 0.6, rising=False, after=4.0)
    with pytest.raises(FitError):
        fit.crossing(time, values, 2.0)


def test_comparator_trips_from_the_sweep(tmp_path):
    (tmp_path / "comparators.txt").write_text(open(case("fit_comparators.txt")).read())
    trips = fit.fit_comparators(str(tmp_path), 1.3116)
    assert trips["ON_TRIP"] == pytest.approx(1.2130 - 1.3116, abs=1e-5)
    assert trips["OFF_TRIP"] == pytest.approx(1.4160 - 1.3116, abs=1e-5)


def test_comparator_trips_reject_a_level_outside_them(tmp_path):
    (tmp_path / "comparators.txt").write_text(open(case("fit_comparators.txt")).read())
    with pytest.raises(FitError):
        fit.fit_comparators(str(tmp_path), 1.45)


@pytest.mark.parametrize("name", ["fit_comparators_twice.txt", "fit_short_row.txt", "fit_unreadable.txt"])
def test_comparator_sweep_that_cannot_be_judged_fails(tmp_path, name):
    (tmp_path / "comparators.txt").write_text(open(case(name)).read())
    with pytest.raises(FitError):
        fit.fit_comparators(str(tmp_path), 1.3116)


def test_inner_net_follows_the_netlist(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt gulpix_core VDIFF VSS\nX12 xreset_SET_ON_B CON VSS VSS sg13_hv_nmos w=0.15u l=1u\n.ends\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt gulpix_core VDIFF VSS\nxreset CON COFF RESET_A gulpix_reset\n.ends\n")
    assert fit.inner_net(str(extracted), "xreset", "set_on_b") == "xcore.xreset_set_on_b"
    assert fit.inner_net(str(schematic), "xreset", "set_on_b") == "xcore.xreset.set_on_b"
    assert fit.inner_net(str(extracted), "xreset", "trip_off") == "xcore.xreset.trip_off"
    with pytest.raises(FitError):
        fit.inner_net(str(tmp_path / "absent.spice"), "xreset", "set_on_b")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(FitError):
        fit.fit_comparators(str(tmp_path), 1.3116)


def channel_case(on_pulses=((330e-6, 352.2e-6),), off_pulses=()):
    time = numpy.arange(0, fit.CHANNEL_END, fit.SAMPLE)
    reset = numpy.where(time < fit.RELEASE, 1.2, 0.0)
    on = numpy.zeros_like(time)
    off = numpy.zeros_like(time)
    for start, end in on_pulses:
        on[(time >= start) & (time < end)] = 1.2
    for start, end in off_pulses:
        off[(time >= start) & (time < end)] = 1.2
    flat = numpy.ones_like(time)
    return numpy.vstack([time, reset, 0.5 * flat, 1.31 * flat, 1.31 * flat, on, off, 1.2 * flat]).T


def channel_run(end=fit.CHANNEL_END, fall=352.2e-6):
    """A channel run with known parameters: coupling 0.71 and 1.08 us under
    reset, a release that opens the switch 1.355 us after RESET falls and
    leaves VDIFF 6.7 mV low, a gain of -19.9 with 4.3 us, and one ON pulse
    from 330 us to `fall`."""
    time = numpy.arange(0, end, fit.SAMPLE)
    fine = 10e-9
    opening = fit.RELEASE + 1.35e-6
    vsf, fg, vdiff = (numpy.empty_like(time) for _ in range(3))
    follower, output, stored = 0.505, 1.3116, None
    for index, moment in enumerate(time):
        vsf[index], vdiff[index] = follower, output
        fg[index] = output if moment < opening else output - 0.02
        for _ in range(10):
            target = 0.505 + 0.026 * sum(math.log(ratio) for step, ratio in
                                         ((fit.LIGHT_STEP, 1.1), (fit.SMALL_STEP, 1.14), (fit.LARGE_STEP, 1.5))
                                         if moment >= step)
            change = fine / 2e-6 * (target - follower)
            follower += change
            if moment < opening:
                output += 0.71 * change - fine / 1.08e-6 * (output - 1.3116)
            else:
                if stored is None:
                    stored, output = follower, 1.3116 - 6.7e-3
                output += fine / 4.3e-6 * (1.3049 - 19.9 * (follower - stored) - output)
            moment += fine
    reset = numpy.where(time < fit.RELEASE, 1.2, 0.0)
    on = numpy.where((time >= 330e-6) & (time < fall), 1.2, 0.0)
    flat = numpy.ones_like(time)
    return numpy.vstack([time, reset, vsf, fg, vdiff, on, 0 * flat, 1.2 * flat]).T


def test_channel_run_gives_its_parameters(tmp_path):
    numpy.savetxt(tmp_path / "channel.txt", channel_run())
    found = fit.fit_channel(str(tmp_path), fit.CHANNEL_END)
    assert found["DIFF_GAIN"] == pytest.approx(-19.9, rel=0.01)
    assert found["DIFF_TAU"] == pytest.approx(4.3e-6, rel=0.02)
    assert found["RESET_COUPLING"] == pytest.approx(0.71, rel=0.02)
    assert found["RESET_TAU"] == pytest.approx(1.08e-6, rel=0.05)
    assert found["RESET_LEVEL"] == pytest.approx(1.3116, abs=1e-4)
    assert found["RESET_OFFSET"] == pytest.approx(-6.7e-3, abs=1e-4)
    assert found["RESET_WIDTH"] == pytest.approx(22.2e-6, abs=0.1e-6)
    assert found["RELEASE_DELAY"] == pytest.approx(1.355e-6, abs=0.1e-6)


def padded(run, end):
    """The run as linearize leaves it when the simulation stopped at `end`."""
    run = run.copy()
    run[run[:, 0] > end, 1:] = 0.0
    return run


def test_channel_run_stopped_after_the_pulse_gives_the_same_parameters(tmp_path):
    numpy.savetxt(tmp_path / "channel.txt", channel_run())
    whole = fit.fit_channel(str(tmp_path), fit.CHANNEL_END)
    end = 352.2e-6 + fit.TAIL + 0.037e-6
    numpy.savetxt(tmp_path / "channel.txt", padded(channel_run(), end))
    assert fit.fit_channel(str(tmp_path), end) == whole


def test_channel_run_read_into_its_padding_fails(tmp_path):
    end = 352.2e-6 + fit.TAIL + 0.037e-6
    numpy.savetxt(tmp_path / "channel.txt", padded(channel_run(), end))
    with pytest.raises(FitError):
        fit.fit_channel(str(tmp_path), fit.CHANNEL_END)


def test_channel_run_stopped_inside_the_pulse_fails(tmp_path):
    numpy.savetxt(tmp_path / "channel.txt", padded(channel_run(), 351e-6))
    with pytest.raises(FitError):
        fit.fit_channel(str(tmp_path), 351e-6)


def test_channel_deck_stops_after_the_pulse():
    deck = fit.channel_deck("header.spice", "netlist.spice")
    assert fit.LARGE_STEP < fit.PULSE_HIGH < fit.CHANNEL_END
    assert f"stop when time > {fit.PULSE_HIGH:g} when v(on) < $&half" in deck
    assert deck.index("\nresume\n") < deck.index("\nprint run_end\n") < deck.index("\nlinearize\n")


@pytest.mark.parametrize("pulses", [
    {"on_pulses": ()},
    {"on_pulses": ((330e-6, 352e-6), (370e-6, 392e-6))},
    {"on_pulses": ((200e-6, 222e-6),)},
    {"off_pulses": ((200e-6, 222e-6),)},
])
def test_channel_run_with_wrong_events_fails(tmp_path, pulses):
    numpy.savetxt(tmp_path / "channel.txt", channel_case(**pulses))
    with pytest.raises(FitError):
        fit.fit_channel(str(tmp_path), fit.CHANNEL_END)


# ----------------------------------------------------------------------------
# DAC and parameter files
# ----------------------------------------------------------------------------

def test_dac_weights_from_the_log():
    weights = fit.fit_dac(open(case("fit_dac.log")).read())
    assert weights["BIT0"] == pytest.approx(25.478e-12, rel=1e-3)
    assert weights["BIT5"] == pytest.approx(815.17e-12, rel=1e-3)
    assert weights["DAC_ZERO"] == pytest.approx(2e-15)


@pytest.mark.parametrize("name", ["fit_dac_missing.log", "fit_dac_swapped.log"])
def test_dac_log_that_cannot_be_judged_fails(name):
    with pytest.raises(FitError):
        fit.fit_dac(open(case(name)).read())


def test_parameter_file_round_trip(tmp_path):
    parameters = {"I_REF": 1e-9, "PR_SLOPE": 0.032244, "DIFF_GAIN": -19.89}
    fit.write_parameters(tmp_path / "parameters.txt", parameters)
    assert fit.read_parameters(tmp_path / "parameters.txt") == pytest.approx(parameters)


def test_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(FitError):
        fit.read_parameters(case("fit_parameters_garbled.txt"))
    with pytest.raises(FitError):
        fit.read_parameters(tmp_path / "absent.txt")


def test_read_values_needs_each_name_once():
    assert fit.read_values("a = 1.5\nb = -2e-3\n", ["a", "b"]) == {"a": 1.5, "b": -2e-3}
    with pytest.raises(FitError):
        fit.read_values("a = 1.5\n", ["a", "b"])
    with pytest.raises(FitError):
        fit.read_values("a = 1.5\na = 1.6\n", ["a"])
    with pytest.raises(FitError):
        fit.read_values("a = nan\n", ["a"])
