# ============================================================================
# test_measure.py   known answers for the bench post-processing
# ============================================================================

import math
import os
import shutil

import numpy
import pytest

from benches.measure import (MeasureError, channel_errors, event_errors, first_step_down, main, margin_pairs,
                             phase_margin, read_columns, read_record, read_release, read_settings, read_windows,
                             ready_time, rising_edges, sequencer_errors, sequencer_windows, settle_time,
                             startup_events, steady_time, vpr_step, worst_margin)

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


STABILITY = ["--at", "iph", "pr.txt", "pr_deg", "--plain", "diff.txt", "diff_deg", "code0.txt,code63.txt", "dump_deg"]


def test_margin_pairs_follow_the_parameter():
    assert margin_pairs(STABILITY, {"SIGNOFF_IPH": "1e-11"}) == [("pr.txt", "pr_deg")]
    assert margin_pairs(STABILITY, {"SIGNOFF_VDDD": "1.2"}) == [("diff.txt", "diff_deg"),
                                                               ("code0.txt,code63.txt", "dump_deg")]
    assert margin_pairs(["a.txt", "a_deg"] + STABILITY, {}) == [("a.txt", "a_deg"), ("diff.txt", "diff_deg"),
                                                              ("code0.txt,code63.txt", "dump_deg")]


@pytest.mark.parametrize("words", [[], ["a.txt"], ["--at"], ["--at", "iph", "a.txt"], ["--plain", "a.txt", "a_deg"],
                                   ["--at", "--plain", "a.txt", "a_deg"], ["--at", "iph", "a.txt", "a_deg"]])
def test_margin_pairs_fail_without_a_pair_for_the_run(words):
    with pytest.raises(MeasureError):
        margin_pairs(words, {})


def test_margin_command_judges_only_its_own_loops(tmp_path, monkeypatch, capsys):
    write_loop(tmp_path / "pr.txt", 2e4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_IPH", "1e-08")
    main(["margin"] + STABILITY)
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["pr_deg"]
    assert float(lines[0].split("=")[1]) == pytest.approx(exact_margin(1000, 10, 2e4), abs=0.5)

    monkeypatch.delenv("SIGNOFF_IPH")
    with pytest.raises(MeasureError):
        main(["margin"] + STABILITY)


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
# Sequencer record
# ----------------------------------------------------------------------------

RECORD = os.path.join(CASES, "sequencer_record.txt")
END = 2985e-6
CODES = {"on": (46, 50), "off": (30, 34)}


def test_record_reads():
    record = read_record(RECORD)
    assert len(record) == 26
    assert record[1]["time"] == pytest.approx(900.15e-6)
    assert (record[1]["test"], record[1]["code"], record[1]["channel_reset"]) == (1, 40, 1)
    assert (record[-1]["on_code"], record[-1]["off_code"], record[-1]["done"]) == (48, 31, 1)
    assert first_step_down(record, END) == pytest.approx(2065.45e-6)
    assert read_record(RECORD, 1e-6)[1]["time"] == pytest.approx(901.15e-6)
    assert first_step_down(record, 2000e-6) is None


def test_garbled_records_fail(tmp_path):
    good = open(RECORD).read().splitlines()
    header, first, second = good[0], good[1], good[2]
    cases = {
        "empty": "",
        "no_header": "\n".join(good[1:]),
        "header_only": header,
        "letters": f"{header}\n50 0 0 0 0 0 0 0 x",
        "flag": f"{header}\n50 2 0 0 0 0 0 0 0",
        "code": f"{header}\n50 1 64 0 0 0 0 0 0",
        "backwards": f"{header}\n{second}\n{first}",
    }
    for name, text in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(text + "\n")
        with pytest.raises(MeasureError):
            read_record(str(path))
    for path in (os.path.join(CASES, "sequencer_garbled.txt"), str(tmp_path / "absent.txt")):
        with pytest.raises(MeasureError):
            read_record(path)


def test_windows_follow_the_record():
    windows = sequencer_windows(read_record(RECORD), END)
    names = [window[0] for window in windows]
    assert names == ["reset_900us", "settle_1000us", "codes_41_47", "code_48", "reset_1863us", "settle_1965us",
                     "codes_39_32", "code_31", "reset_2882us", "released_2984us"]
    assert windows[3] == ("code_48", "on", 1, 1, pytest.approx(1800.15e-6), pytest.approx(1863.45e-6))
    assert windows[7] == ("code_31", "off", 1, 1, pytest.approx(2865.45e-6), pytest.approx(2881.55e-6))
    assert windows[4][4:] == (pytest.approx(1863.45e-6), pytest.approx(1965.45e-6))
    assert windows[-1][5] == END
    assert all(window[1:4] == ("none", 0, 0) for index, window in enumerate(windows) if index not in (3, 7))


def test_windows_end_with_the_run():
    windows = sequencer_windows(read_record(RECORD), 1850e-6)
    assert [window[0] for window in windows] == ["reset_900us", "settle_1000us", "codes_41_48"]
    assert windows[-1][5] == 1850e-6
    assert sequencer_windows(read_record(RECORD), 800e-6) == []


def test_sequencer_result_at_the_end():
    record = read_record(RECORD)
    errors, report, figures = sequencer_errors([1810e-6], [2870e-6], record, END, CODES)
    assert errors == 0
    assert figures == [("on_code", "48"), ("off_code", "31")]
    errors, report, _ = sequencer_errors([1810e-6], [2870e-6], record, 2900e-6, CODES)
    assert errors == 1 and "done is low" in report[0]
    errors, report, _ = sequencer_errors([1810e-6], [], record, 2000e-6, CODES)
    assert errors == 4
    assert "no OFF event in test mode" in report


def test_events_before_test_mode_do_not_count_for_it():
    record = read_record(RECORD)
    errors, report, _ = sequencer_errors([300e-6], [600e-6], record, END, CODES)
    assert errors == 2
    assert report[:2] == ["no ON event in test mode", "no OFF event in test mode"]


def shifted(record, **values):
    return [dict(row, **values) if row["done"] else row for row in record]


@pytest.mark.parametrize("polarity, code, errors", [
    ("on", 45, 1), ("on", 46, 0), ("on", 50, 0), ("on", 51, 1),
    ("off", 29, 1), ("off", 30, 0), ("off", 34, 0), ("off", 35, 1)])
def test_code_ranges(polarity, code, errors):
    record = shifted(read_record(RECORD), **{f"{polarity}_code": code})
    assert sequencer_errors([1810e-6], [2870e-6], record, END, CODES)[0] == errors


def test_ranges_are_not_swapped():
    record = shifted(read_record(RECORD), on_code=31, off_code=48)
    assert sequencer_errors([1810e-6], [2870e-6], record, END, CODES)[0] == 2


@pytest.mark.parametrize("flag", ["on_found", "off_found", "done"])
def test_low_flags_count(flag):
    record = shifted(read_record(RECORD), **{flag: 0})
    assert sequencer_errors([1810e-6], [2870e-6], record, END, CODES)[0] == 1


def test_settings_parse_and_fail():
    text = "x\nrecord: seq.txt 1e-6\ncodes: on 46 50\ncodes: off 30 34\nvpr: vpr.txt\n"
    assert read_settings(text) == {"record": "seq.txt", "latency": 1e-6, "vpr": "vpr.txt",
                                   "codes": {"on": (46, 50), "off": (30, 34)}}
    assert read_settings("window: a on 1 1 0 1\n") == {"record": None, "latency": None, "vpr": None, "codes": {}}
    for bad in ("record: seq.txt 0\ncodes: on 46 50\n", "record: a\n", "record: a b\n", "record: a -1e-6\n",
                "codes: up 1 2\n", "codes: on 50 46\n", "codes: on 46 64\n", "codes: on x 50\n",
                "record: a 0\nrecord: b 0\n", "codes: on 46 50\ncodes: on 46 50\n", "vpr: a b\n"):
        with pytest.raises(MeasureError):
            read_settings(bad)


# ----------------------------------------------------------------------------
# Whole channel run with its record
# ----------------------------------------------------------------------------

def pulse(time, start):
    return numpy.where((time > start) & (time < start + 20e-6), 1.2, 0.0)


def write_run(folder, on_starts, off_starts, end=END):
    time = numpy.append(numpy.arange(0, end, 0.25e-6), end)
    on = sum((pulse(time, start) for start in on_starts), numpy.zeros_like(time))
    off = sum((pulse(time, start) for start in off_starts), numpy.zeros_like(time))
    numpy.savetxt(folder / "channel.txt", numpy.column_stack([time, on, off, numpy.full_like(time, 1.2)]))
    vpr = 1.1 - 0.82e-3 * (time > 2066.46e-6) - 0.06e-3 * ((time > 2066.46e-6) & (time < 2071e-6))
    numpy.savetxt(folder / "channel_vpr.txt", numpy.column_stack([time, vpr]))
    shutil.copy(os.path.join(CASES, "channel_run.log"), folder / "run.log")
    shutil.copy(RECORD, folder / "sequencer_record.txt")
    return str(folder / "channel.txt"), str(folder / "run.log")


GOOD_ON = [210e-6, 1810e-6]
GOOD_OFF = [510e-6, 2870e-6]


def test_channel_run_without_error(tmp_path):
    errors, report, figures = channel_errors(*write_run(tmp_path, GOOD_ON, GOOD_OFF))
    assert errors == 0, report
    values = dict(figures)
    assert (values["on_code"], values["off_code"]) == ("48", "31")
    assert float(values["vpr_step_mv"]) == pytest.approx(-0.82, abs=0.01)
    assert float(values["vpr_kick_mv"]) == pytest.approx(-0.88, abs=0.01)


@pytest.mark.parametrize("on_starts, off_starts, errors", [
    (GOOD_OFF, GOOD_ON, 8),                          # swapped outputs
    ([210e-6, 1790e-6], GOOD_OFF, 2),                # ON one code early
    ([210e-6, 1810e-6, 1040e-6], GOOD_OFF, 1),       # ON while settling
    (GOOD_ON, [510e-6, 2000e-6, 2870e-6], 1),        # OFF while settling
    (GOOD_ON, [510e-6, 2870e-6, 2930e-6], 1),        # OFF under the last reset
    ([210e-6, 1810e-6, 2500e-6], GOOD_OFF, 1),       # ON while stepping down
    ([210e-6], GOOD_OFF, 2),                         # no ON in test mode
])
def test_channel_run_errors(tmp_path, on_starts, off_starts, errors):
    assert channel_errors(*write_run(tmp_path, on_starts, off_starts))[0] == errors


def test_latency_moves_the_windows(tmp_path):
    early = [210e-6, 1800.7e-6]
    assert channel_errors(*write_run(tmp_path, early, GOOD_OFF))[0] == 2
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("sequencer_record.txt 1e-6", "sequencer_record.txt 0"))
    assert channel_errors(str(tmp_path / "channel.txt"), str(log))[0] == 0


def test_channel_run_cut_short(tmp_path):
    errors, report, figures = channel_errors(*write_run(tmp_path, GOOD_ON, [510e-6], end=2500e-6))
    assert errors == 4
    for line in ("no OFF event in test mode", "off_found is low at 2500.0 us", "done is low at 2500.0 us",
                 "OFF code 0 is outside 30 to 34"):
        assert line in report
    assert float(dict(figures)["vpr_step_mv"]) == pytest.approx(-0.82, abs=0.01)
    errors, report, figures = channel_errors(*write_run(tmp_path, GOOD_ON, [510e-6], end=2100e-6))
    assert errors == 4
    assert "vpr_step_mv" not in dict(figures)


def test_channel_run_fails_without_its_record(tmp_path):
    data, log = write_run(tmp_path, GOOD_ON, GOOD_OFF)
    os.remove(tmp_path / "sequencer_record.txt")
    with pytest.raises(MeasureError):
        channel_errors(data, log)
    shutil.copy(os.path.join(CASES, "sequencer_garbled.txt"), tmp_path / "sequencer_record.txt")
    with pytest.raises(MeasureError):
        channel_errors(data, log)


def test_channel_command_prints_codes(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, GOOD_ON, GOOD_OFF)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main(["channel", "channel.txt", "run.log"])
    lines = capsys.readouterr().out.splitlines()
    assert "event_errors = 0" in lines
    assert "on_code = 48" in lines and "off_code = 31" in lines


def test_vpr_step_both_ways():
    time = numpy.linspace(0, 200e-6, 4001)
    down = 1.1 - 0.8e-3 * (time >= 100e-6) - 0.3e-3 * ((time >= 100e-6) & (time < 105e-6))
    assert vpr_step(time, down, 100e-6) == pytest.approx((-0.8, -1.1), abs=1e-6)
    up = 1.1 + 0.8e-3 * (time >= 100e-6) - 0.3e-3 * ((time >= 100e-6) & (time < 105e-6))
    assert vpr_step(time, up, 100e-6) == pytest.approx((0.8, 0.8), abs=1e-6)
    with pytest.raises(MeasureError):
        vpr_step(time, down, 150e-6)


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
    switch = numpy.where(time > 50e-6, 1.8, 0.0)
    data = tmp_path / "startup.txt"
    numpy.savetxt(data, numpy.column_stack([time, vpr, on, off, rail, switch]))
    assert ready_time(str(data), 0.35e-3) == pytest.approx(320e-6, abs=0.2e-6)
    numpy.savetxt(data, numpy.column_stack([time, vpr, off, on, rail, switch]))
    assert ready_time(str(data), 0.35e-3) == pytest.approx(320e-6, abs=0.2e-6)
    numpy.savetxt(data, numpy.column_stack([time, vpr, off, off, rail, switch]))
    assert ready_time(str(data), 0.35e-3) == pytest.approx(20e-6 * math.log(0.2 / 0.35e-3), rel=0.01)


def test_ready_time_waits_for_the_reset_switch(tmp_path):
    time = numpy.linspace(0, 1e-3, 10001)
    vpr = 1.1 - 0.2 * numpy.exp(-time / 20e-6)
    quiet = numpy.zeros_like(time)
    rail = numpy.full_like(time, 1.2)
    data = tmp_path / "startup.txt"
    for release in (150e-6, 400e-6):
        switch = numpy.where(time > release, 1.8, 0.0)
        numpy.savetxt(data, numpy.column_stack([time, vpr, quiet, quiet, rail, switch]))
        assert ready_time(str(data), 0.35e-3) == pytest.approx(release, abs=0.2e-6)
    numpy.savetxt(data, numpy.column_stack([time, vpr, quiet, quiet, rail, quiet]))
    with pytest.raises(MeasureError, match="still in reset"):
        ready_time(str(data), 0.35e-3)


def test_ready_time_fails_on_a_held_event(tmp_path):
    time = numpy.linspace(0, 1e-3, 1001)
    on = numpy.where(time > 900e-6, 1.2, 0.0)
    data = tmp_path / "startup.txt"
    numpy.savetxt(data, numpy.column_stack([time, numpy.ones_like(time), on, 0 * on, 1.2 + 0 * on, 1.8 + 0 * on]))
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


# ----------------------------------------------------------------------------
# Events after the start-up release
# ----------------------------------------------------------------------------

STARTUP_LOG = os.path.join(CASES, "startup_run.log")


def write_power_up(folder, on_starts, off_starts, end=1.5e-3):
    """VPR settling as the rails come up, with 20 us pulses on ON and OFF."""
    time = numpy.linspace(0, end, 15001)
    rail = numpy.minimum(time / 10e-6, 1) * 1.2
    vpr = 1.1 - 0.2 * numpy.exp(-time / 20e-6)
    on = sum((pulse(time, start) for start in on_starts), numpy.zeros_like(time))
    off = sum((pulse(time, start) for start in off_starts), numpy.zeros_like(time))
    switch = numpy.where(time > 20e-6, 1.8, 0.0)
    data = folder / "startup.txt"
    numpy.savetxt(data, numpy.column_stack([time, vpr, on, off, rail, switch]))
    shutil.copy(STARTUP_LOG, folder / "run.log")
    return str(data), str(folder / "run.log")


def test_release_line_reads():
    assert read_release(open(STARTUP_LOG).read()) == pytest.approx(10.01e-6)
    for bad in ("", "release:\n", "release: x\n", "release: -1e-6\n", "release: nan\n", "release: 1e-6 2e-6\n",
                "release: 1e-6\nrelease: 2e-6\n"):
        with pytest.raises(MeasureError):
            read_release(bad)


def test_quiet_start_has_no_event(tmp_path):
    assert startup_events(*write_power_up(tmp_path, [], [])) == []


def test_events_after_the_release_count_by_polarity(tmp_path):
    events = startup_events(*write_power_up(tmp_path, [95e-6, 400e-6], [250e-6]))
    assert [name for _, name in events] == ["ON", "OFF", "ON"]
    assert [time for time, _ in events] == pytest.approx([95e-6, 250e-6, 400e-6], abs=0.2e-6)
    events = startup_events(*write_power_up(tmp_path, [250e-6], [95e-6, 400e-6]))
    assert [name for _, name in events] == ["OFF", "ON", "OFF"]


def test_pulses_before_the_release_do_not_count(tmp_path):
    assert startup_events(*write_power_up(tmp_path, [2e-6], [])) == []
    events = startup_events(*write_power_up(tmp_path, [10.2e-6], [9.8e-6]))
    assert [(round(time * 1e6, 1), name) for time, name in events] == [(10.2, "ON")]


def test_startup_command_prints_both_figures(tmp_path, monkeypatch, capsys):
    write_power_up(tmp_path, [300e-6], [])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main(["startup", "startup.txt", "0.35e-3"])
    lines = capsys.readouterr().out.splitlines()
    assert "events = 1" in lines
    ready = float(next(line for line in lines if line.startswith("ready_us")).split("=")[1])
    assert ready == pytest.approx(320, abs=0.5)


def test_startup_events_fail_without_a_good_log(tmp_path):
    data, log = write_power_up(tmp_path, [], [])
    os.remove(log)
    with pytest.raises(MeasureError):
        startup_events(data, log)
    shutil.copy(os.path.join(CASES, "startup_garbled.log"), log)
    with pytest.raises(MeasureError):
        startup_events(data, log)
    with open(log, "w") as handle:
        handle.write("release: 2e-3\n")
    with pytest.raises(MeasureError, match="outside the run"):
        startup_events(data, log)


def test_startup_events_fail_on_garbled_data(tmp_path):
    data, log = write_power_up(tmp_path, [], [])
    for path in (os.path.join(CASES, "loop_garbled.txt"), str(tmp_path / "absent.txt")):
        with pytest.raises(MeasureError):
            startup_events(path, log)
    columns = numpy.loadtxt(data)
    columns[:, 4] = 0.1
    numpy.savetxt(data, columns)
    with pytest.raises(MeasureError, match="rail"):
        startup_events(data, log)


def test_startup_command_fails_on_a_missing_log(tmp_path, monkeypatch):
    write_power_up(tmp_path, [], [])
    os.remove(tmp_path / "run.log")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        main(["startup", "startup.txt", "0.35e-3"])
    with pytest.raises(MeasureError):
        main(["startup", "startup.txt"])
