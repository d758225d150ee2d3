# ============================================================================
# test_measure.py   known answers for the bench post-processing
# ============================================================================

import math
import os

import numpy
import pytest

from benches.measure import (MeasureError, channel_errors, event_errors, main, phase_margin, read_columns,
                             read_windows, ready_time, rising_edges, settle_time, steady_time, worst_margin)

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain, first, second):
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(middle, gain, first, second)) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


@pytest.mark.parametrize("second", [1e6, 2e4, 5e3])
def test_two_pole_margin(second):
    frequency = numpy.logspace(0, 9, 721)
    found = phase_margin(frequency, two_pole(frequency, 1000, 10, second))
    assert found == pytest.approx(exact_margin(1000, 10, second), abs=0.5)


def test_margin_tells_a_factor_of_two():
    frequency = numpy.logspace(0, 9, 721)
    near = phase_margin(frequency, two_pole(frequency, 1000, 10, 1e4))
    far = phase_margin(frequency, two_pole(frequency, 1000, 10, 2e4))
    assert far - near > 10


def test_positive_feedback_fails():
    frequency = numpy.logspace(0, 9, 100)
    with pytest.raises(MeasureError):
        phase_margin(frequency, -two_pole(frequency, 1000, 10, 1e6))


def test_no_crossover_fails():
    frequency = numpy.logspace(0, 9, 100)
    with pytest.raises(MeasureError):
        phase_margin(frequency, two_pole(frequency, 0.5, 10, 1e6))


def test_garbled_files_fail(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    short = tmp_path / "short.txt"
    short.write_text("1 2\n3 4\n")
    text = tmp_path / "text.txt"
    text.write_text("1 2 x\n")
    for path in (empty, short, text, tmp_path / "absent.txt"):
        with pytest.raises(MeasureError):
            read_columns(str(path), 3)


def write_loop(path, second):
    frequency = numpy.logspace(0, 9, 721)
    loop_gain = two_pole(frequency, 1000, 10, second)
    numpy.savetxt(path, numpy.column_stack([frequency, loop_gain.real, loop_gain.imag]))
    return str(path)


def test_worst_margin_in_either_order(tmp_path):
    near = write_loop(tmp_path / "near.txt", 1e4)
    far = write_loop(tmp_path / "far.txt", 2e4)
    expected = exact_margin(1000, 10, 1e4)
    assert worst_margin([near, far]) == pytest.approx(expected, abs=0.5)
    assert worst_margin([far, near]) == pytest.approx(expected, abs=0.5)
    assert worst_margin([far]) - worst_margin([near]) > 10


def test_worst_margin_fails_on_a_garbled_file(tmp_path):
    good = write_loop(tmp_path / "good.txt", 1e4)
    garbled = os.path.join(CASES, "loop_garbled.txt")
    for paths in ([good, garbled], [garbled, good], [good, str(tmp_path / "absent.txt")], []):
        with pytest.raises(MeasureError):
            worst_margin(paths)


def test_margin_command_prints_the_worst(tmp_path, monkeypatch, capsys):
    write_loop(tmp_path / "code0.txt", 2e4)
    write_loop(tmp_path / "code63.txt", 1e4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main(["margin", "code0.txt,code63.txt", "dump_margin_deg", "code0.txt", "other_deg"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("dump_margin_deg = ")
    assert float(lines[0].split("=")[1]) == pytest.approx(exact_margin(1000, 10, 1e4), abs=0.5)
    assert float(lines[1].split("=")[1]) == pytest.approx(exact_margin(1000, 10, 2e4), abs=0.5)


# ----------------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------------

def test_rising_edges_interpolate():
    time = [0, 1, 2, 3, 4, 5]
    values = [0, 0, 1.2, 1.2, 0, 1.2]
    assert rising_edges(time, values, 0.6) == pytest.approx([1.5, 4.5])
    assert rising_edges(time, [1.2 - v for v in values], 0.6) == pytest.approx([3.5])


WINDOWS = [("up", "on", 1, 2, 10.0, 20.0), ("down", "off", 1, 4, 20.0, 30.0), ("quiet", "none", 0, 0, 30.0, 40.0)]


def test_right_events_give_no_error():
    errors, _ = event_errors([12.0, 15.0], [21.0, 25.0, 27.0], WINDOWS)
    assert errors == 0


def test_wrong_polarity_counts_in_either_window():
    assert event_errors([12.0, 22.0], [21.0], WINDOWS)[0] == 1
    assert event_errors([12.0], [13.0, 21.0], WINDOWS)[0] == 1


def test_missing_and_excess_events_count():
    assert event_errors([], [21.0], WINDOWS)[0] == 1
    assert event_errors([11.0, 12.0, 13.0, 14.0], [21.0], WINDOWS)[0] == 2
    assert event_errors([12.0], [], WINDOWS)[0] == 1


def test_stray_and_quiet_window_events_count():
    assert event_errors([12.0, 50.0], [21.0], WINDOWS)[0] == 1
    assert event_errors([12.0], [21.0, 35.0], WINDOWS)[0] == 1


def test_window_lines_parse_and_fail():
    text = "x\nwindow: up on 1 2 1e-4 2e-4\nwindow: down off 1 4 2e-4 3e-4\n"
    assert read_windows(text) == [("up", "on", 1, 2, 1e-4, 2e-4), ("down", "off", 1, 4, 2e-4, 3e-4)]
    for bad in ("", "window: up on 1 2 1e-4\n", "window: up sideways 1 2 1e-4 2e-4\n",
                "window: up on 3 2 1e-4 2e-4\n", "window: a on 0 1 0 2e-4\nwindow: b on 0 1 1e-4 3e-4\n"):
        with pytest.raises(MeasureError):
            read_windows(bad)


def test_channel_files(tmp_path):
    time = numpy.linspace(0, 40, 4001)
    on = numpy.where((time > 12) & (time < 14), 1.2, 0.0)
    off = numpy.where((time > 22) & (time < 24), 1.2, 0.0)
    data = tmp_path / "channel.txt"
    numpy.savetxt(data, numpy.column_stack([time, on, off, numpy.full_like(time, 1.2)]))
    log = tmp_path / "run.log"
    log.write_text("window: up on 1 2 10 20\nwindow: down off 1 4 20 30\nwindow: quiet none 0 0 30 40\n")
    assert channel_errors(str(data), str(log))[0] == 0
    numpy.savetxt(data, numpy.column_stack([time, off, on, numpy.full_like(time, 1.2)]))
    assert channel_errors(str(data), str(log))[0] == 4


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_settle_time_of_an_exponential():
    time = numpy.linspace(0, 100e-6, 10001)
    values = 1.0 - numpy.exp(-time / 10e-6)
    assert settle_time(time, values, math.exp(-5)) == pytest.approx(50e-6, rel=0.01)
    assert settle_time(time, 2 - values, math.exp(-5)) == pytest.approx(50e-6, rel=0.01)


def test_unsettled_waveform_fails():
    time = numpy.linspace(0, 1, 101)
    with pytest.raises(MeasureError):
        settle_time(time, time, 0.001)


def test_ready_time_waits_for_the_last_event(tmp_path):
    time = numpy.linspace(0, 1e-3, 10001)
    vpr = 1.1 - 0.2 * numpy.exp(-time / 20e-6)
    on = numpy.where((time > 300e-6) & (time < 320e-6), 1.2, 0.0)
    off = numpy.zeros_like(time)
    rail = numpy.full_like(time, 1.2)
    data = tmp_path / "startup.txt"
    numpy.savetxt(data, numpy.column_stack([time, vpr, on, off, rail]))
    assert ready_time(str(data), 0.35e-3) == pytest.approx(320e-6, abs=0.2e-6)
    numpy.savetxt(data, numpy.column_stack([time, vpr, off, on, rail]))
    assert ready_time(str(data), 0.35e-3) == pytest.approx(320e-6, abs=0.2e-6)
    numpy.savetxt(data, numpy.column_stack([time, vpr, off, off, rail]))
    assert ready_time(str(data), 0.35e-3) == pytest.approx(20e-6 * math.log(0.2 / 0.35e-3), rel=0.01)


def test_ready_time_fails_on_a_held_event(tmp_path):
    time = numpy.linspace(0, 1e-3, 1001)
    on = numpy.where(time > 900e-6, 1.2, 0.0)
    data = tmp_path / "startup.txt"
    numpy.savetxt(data, numpy.column_stack([time, numpy.ones_like(time), on, 0 * on, 1.2 + 0 * on]))
    with pytest.raises(MeasureError):
        ready_time(str(data), 0.35e-3)


def write_startup(path, time, current):
    numpy.savetxt(path, numpy.column_stack([time, current]))
    return str(path)


def test_steady_time_of_a_test_current(tmp_path):
    time = numpy.linspace(0, 1.5e-3, 3001)
    rising = 1e-9 * (1 - numpy.exp(-time / 50e-6))
    data = write_startup(tmp_path / "dac_startup.txt", time, rising)
    settled, final = steady_time(data, 25e-12, 1e-9)
    assert settled == pytest.approx(50e-6 * math.log(40), rel=0.01)
    assert final == pytest.approx(1e-9, rel=1e-6)
    assert steady_time(data, 12.5e-12, 1e-9)[0] == pytest.approx(50e-6 * math.log(80), rel=0.01)
    data = write_startup(tmp_path / "dac_startup.txt", time, 2e-9 - rising)
    assert steady_time(data, 25e-12, 1e-9)[0] == pytest.approx(50e-6 * math.log(40), rel=0.01)


def test_steady_time_fails_short_of_the_final_value(tmp_path):
    time = numpy.linspace(0, 1.5e-3, 3001)
    slow = 1e-9 * (1 - numpy.exp(-time / 1e-3))
    data = write_startup(tmp_path / "dac_startup.txt", time, slow)
    with pytest.raises(MeasureError):
        steady_time(data, 25e-12, 1e-9)
    data = write_startup(tmp_path / "dac_startup.txt", time, 3e-12 + 0 * time)
    with pytest.raises(MeasureError):
        steady_time(data, 25e-12, 1e-9)


def test_steady_time_fails_on_a_garbled_file(tmp_path):
    for path in (os.path.join(CASES, "loop_garbled.txt"), str(tmp_path / "absent.txt")):
        with pytest.raises(MeasureError):
            steady_time(path, 25e-12, 1e-9)
