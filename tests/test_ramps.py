# ============================================================================
# test_ramps.py   known answers for the ramp threshold of the mismatch bench
# ============================================================================

import math
import os

import numpy
import pytest

from benches import ramps
from benches.measure import MeasureError
from benches.ramps import event_contrast, extrapolate, on_threshold, read_ramps

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
LOG = os.path.join(CASES, "ramps_run.log")
NAMES = ("slow", "middle", "fast")

# the case files follow ln(1 + c) = ln 1.2 + 9e-4 sqrt(rate) + 8e-6 rate, each
# ramp's run stopping at its event
THRESHOLD = math.log(1.2)
ROOT = 9e-4
LINEAR = 8e-6
EXPECTED_PCT = 100 * (1.2 * math.exp(ROOT ** 2 / (2 * ramps.WINDOW)) - 1)


def case_data(name):
    return numpy.loadtxt(os.path.join(CASES, f"ramps_{name}.txt"))


def case_log():
    with open(LOG) as handle:
        return handle.read()


def write_case(folder, log=None, **changed):
    """The case files in `folder`, with the data of the ramps named in `changed` replaced."""
    for name in NAMES:
        numpy.savetxt(folder / f"ramps_{name}.txt", changed.get(name, case_data(name)))
    log_path = folder / "run.log"
    log_path.write_text(case_log() if log is None else log)
    return str(log_path)


def model(rates, threshold=THRESHOLD, root=ROOT, linear=LINEAR):
    return [threshold + root * math.sqrt(rate) + linear * rate for rate in rates]


# ----------------------------------------------------------------------------
# Extrapolation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("threshold, root, linear", [(math.log(1.2), 9e-4, 8e-6), (math.log(1.15), 4e-4, 2e-5),
                                                     (math.log(1.3), 2e-3, 1e-6)])
def test_extrapolation_recovers_the_model(threshold, root, linear):
    rates = [1000, 2000, 4000]
    figure, zero_rate, found_root, found_linear = extrapolate(rates, model(rates, threshold, root, linear), 240e-6)
    assert zero_rate == pytest.approx(threshold, abs=1e-9)
    assert found_root == pytest.approx(root, rel=1e-6)
    assert found_linear == pytest.approx(linear, rel=1e-6)
    assert figure == pytest.approx(threshold + root ** 2 / 480e-6, abs=1e-9)


def test_window_term_scales_with_the_window():
    rates = [1000, 2000, 4000]
    short = extrapolate(rates, model(rates), 120e-6)[0]
    long = extrapolate(rates, model(rates), 240e-6)[0]
    assert short - THRESHOLD == pytest.approx(2 * (long - THRESHOLD), rel=1e-6)


def test_rate_order_does_not_matter():
    rates = [1000, 2000, 4000]
    contrasts = model(rates)
    forward = extrapolate(rates, contrasts, 240e-6)
    backward = extrapolate(rates[::-1], contrasts[::-1], 240e-6)
    assert forward == pytest.approx(backward, abs=1e-12)


def test_two_rate_line_would_miss():
    # a straight line through 1000 and 2000 /s lands over 1 % of contrast high
    low, high = model([1000, 2000])
    assert (2 * low - high) - THRESHOLD > 0.01


@pytest.mark.parametrize("rates, contrasts", [
    ([1000, 2000], [0.2, 0.21]),
    ([1000, 1000, 4000], [0.2, 0.21, 0.25]),
    ([1000, 2000, 4000], [0.2, 0.19, 0.25]),
    ([1000, 2000, 4000], [-0.25, -0.23, -0.21]),
    ([-1000, 2000, 4000], [0.2, 0.21, 0.25]),
    ([1000, 2000, 4000], [0.2, float("nan"), 0.25]),
    ([1000, 2000, 4000], model([1000, 2000, 4000], 0.2, -1e-3, 5e-5)),
])
def test_unphysical_contrasts_fail(rates, contrasts):
    with pytest.raises(MeasureError):
        extrapolate(rates, contrasts, 240e-6)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_known_answer_from_the_case_files():
    figure, report = on_threshold(LOG)
    assert figure == pytest.approx(EXPECTED_PCT, abs=0.002)
    assert len(report) == 4


def test_main_prints_the_figure(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    ramps.main(["ramps_run.log"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == f"on_pct = {EXPECTED_PCT:.3f}"
    assert all(line.startswith("# ") for line in lines[:-1])


def test_ramp_lines_in_any_order(tmp_path):
    lines = case_log().splitlines()
    shuffled = [line for line in lines if not line.startswith("ramp:")]
    shuffled += [line for line in lines if line.startswith("ramp:")][::-1]
    assert on_threshold(write_case(tmp_path, log="\n".join(shuffled) + "\n"))[0] == pytest.approx(EXPECTED_PCT, abs=0.002)


def test_contrast_is_taken_from_the_release_level():
    ramp_list = read_ramps(case_log())
    contrasts, doubled = [], []
    for ramp in ramp_list:
        data = case_data(ramp.name)
        contrasts.append(event_contrast(data[:, 0], data[:, 1], data[:, 2], data[:, 3], 1.2, ramp))
        doubled.append(event_contrast(data[:, 0], 2 * data[:, 1], data[:, 2], data[:, 3], 1.2, ramp))
    assert contrasts == pytest.approx(model([1000, 2000, 4000]), abs=1e-6)
    assert doubled == pytest.approx(contrasts, abs=1e-12)


def test_time_steps_across_the_ramp_start(tmp_path):
    changed = {}
    for name in NAMES:
        data = case_data(name)
        keep = numpy.abs(data[:, 0] - 70e-6) > 1.5e-6
        assert numpy.count_nonzero(~keep) >= 1
        changed[name] = data[keep]
    assert on_threshold(write_case(tmp_path, **changed))[0] == pytest.approx(EXPECTED_PCT, abs=0.002)


def test_a_run_that_goes_on_after_its_event_reads_the_first(tmp_path):
    data = case_data("slow")
    event = data[-1, 0]
    later = numpy.array([[event + 10e-6 * step, 1.1 * math.exp(1000 * (event + 10e-6 * step - 70e-6)),
                          1.2 if step in (1, 4) else 0.0, 0.0, 1.2] for step in range(1, 6)])
    assert on_threshold(write_case(tmp_path, slow=numpy.vstack([data, later])))[0] == pytest.approx(EXPECTED_PCT, abs=0.002)


def test_ramp_end_does_not_move_the_figure(tmp_path):
    log = case_log().replace("0.000311162057 ramps_slow.txt", "0.0004 ramps_slow.txt")
    assert on_threshold(write_case(tmp_path, log=log))[0] == pytest.approx(EXPECTED_PCT, abs=0.002)


# ----------------------------------------------------------------------------
# Events that must fail the run
# ----------------------------------------------------------------------------

def test_off_event_fails(tmp_path):
    data = case_data("middle")
    data[-3:, 3] = 1.2
    with pytest.raises(MeasureError, match="OFF"):
        on_threshold(write_case(tmp_path, middle=data))


def test_swapped_columns_fail(tmp_path):
    data = case_data("fast")
    data[:, [2, 3]] = data[:, [3, 2]]
    with pytest.raises(MeasureError):
        on_threshold(write_case(tmp_path, fast=data))


def test_inverted_event_line_fails(tmp_path):
    data = case_data("slow")
    data[:, 2] = 1.2 - data[:, 2]
    with pytest.raises(MeasureError):
        on_threshold(write_case(tmp_path, slow=data))


def test_event_before_the_ramp_fails(tmp_path):
    data = case_data("slow")
    data[(data[:, 0] > 55e-6) & (data[:, 0] < 65e-6), 2] = 1.2
    with pytest.raises(MeasureError, match="outside the slow ramp"):
        on_threshold(write_case(tmp_path, slow=data))


def test_pulse_that_starts_before_the_ramp_fails(tmp_path):
    data = case_data("middle")
    data[(data[:, 0] > 62e-6) & (data[:, 0] < 80e-6), 2] = 1.2
    with pytest.raises(MeasureError, match="outside the middle ramp"):
        on_threshold(write_case(tmp_path, middle=data))


def test_event_after_the_ramp_end_fails(tmp_path):
    log = case_log().replace("0.000144182977 ramps_fast.txt", "0.00011 ramps_fast.txt")
    with pytest.raises(MeasureError, match="outside the fast ramp"):
        on_threshold(write_case(tmp_path, log=log))


def test_ramp_without_event_fails(tmp_path):
    data = case_data("fast")
    data[:, 2] = 0.0
    ramp_end = float(case_log().split("ramps_fast.txt")[0].split()[-1])
    tail = numpy.array([[ramp_end, 1.1 * math.exp(4000 * (ramp_end - 70e-6)), 0.0, 0.0, 1.2]])
    with pytest.raises(MeasureError, match="no ON event in the fast ramp"):
        on_threshold(write_case(tmp_path, fast=numpy.vstack([data, tail])))


def test_run_that_ends_early_without_event_fails(tmp_path):
    data = case_data("slow")
    data[:, 2] = 0.0
    with pytest.raises(MeasureError, match="end before its stop"):
        on_threshold(write_case(tmp_path, slow=data))


def test_wrong_rate_in_the_log_fails(tmp_path):
    log = case_log().replace("ramp: middle 2000", "ramp: middle 4000").replace("ramp: fast 4000", "ramp: fast 2000")
    with pytest.raises(MeasureError, match="rises at"):
        on_threshold(write_case(tmp_path, log=log))
    log = case_log().replace("ramp: slow 1000", "ramp: slow 500")
    with pytest.raises(MeasureError, match="rises at"):
        on_threshold(write_case(tmp_path, log=log))


def test_data_files_swapped_in_the_log_fail(tmp_path):
    log = case_log().replace("ramps_slow.txt", "swap").replace("ramps_fast.txt", "ramps_slow.txt")
    log = log.replace("swap", "ramps_fast.txt")
    with pytest.raises(MeasureError):
        on_threshold(write_case(tmp_path, log=log))


def test_falling_light_fails(tmp_path):
    data = case_data("slow")
    data[:, 1] = 1 / data[:, 1]
    with pytest.raises(MeasureError):
        on_threshold(write_case(tmp_path, slow=data))


def test_low_rail_fails(tmp_path):
    data = case_data("middle")
    data[:, 4] = 0.1
    with pytest.raises(MeasureError, match="rail"):
        on_threshold(write_case(tmp_path, middle=data))


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

GOOD = ("ramp: slow 1000 4e-05 7e-05 0.0003 a.txt\nramp: middle 2000 4e-05 7e-05 0.0002 b.txt\n"
        "ramp: fast 4000 4e-05 7e-05 0.00014 c.txt\n")


def test_good_ramp_lines_are_read_slowest_first():
    found = read_ramps("\n".join(GOOD.splitlines()[::-1]))
    assert [ramp.rate for ramp in found] == [1000, 2000, 4000]
    assert [ramp.data for ramp in found] == ["a.txt", "b.txt", "c.txt"]


@pytest.mark.parametrize("log", [
    "",
    "\n".join(GOOD.splitlines()[:2]),
    GOOD.replace(" a.txt", ""),
    GOOD.replace("7e-05 0.0003", "x 0.0003"),
    GOOD.replace("middle 2000", "middle 1000"),
    GOOD.replace("b.txt", "a.txt"),
    GOOD.replace("ramp: middle", "ramp: slow"),
    GOOD.replace("4e-05 7e-05 0.0003", "7e-05 4e-05 0.0003"),
    GOOD.replace("7e-05 0.00014", "7e-05 6e-05"),
    GOOD.replace("slow 1000", "slow nan"),
    GOOD.replace("slow 1000 4e-05", "slow 1000 -4e-05"),
])
def test_bad_ramp_lines_fail(log):
    with pytest.raises(MeasureError):
        read_ramps(log)


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        on_threshold(str(tmp_path / "absent.log"))
    log_path = write_case(tmp_path)
    os.remove(tmp_path / "ramps_middle.txt")
    with pytest.raises(MeasureError, match="no such file"):
        on_threshold(log_path)


def test_garbled_data_fails(tmp_path):
    log_path = write_case(tmp_path)
    with open(tmp_path / "ramps_fast.txt", "a") as handle:
        handle.write("8.1e-04 1.0 0.0 x 1.2\n")
    with pytest.raises(MeasureError):
        on_threshold(log_path)
    numpy.savetxt(tmp_path / "ramps_fast.txt", case_data("fast")[:, :4])
    with pytest.raises(MeasureError):
        on_threshold(log_path)


def test_data_that_start_after_the_release_fail(tmp_path):
    data = case_data("slow")
    with pytest.raises(MeasureError, match="start after its release"):
        on_threshold(write_case(tmp_path, slow=data[data[:, 0] > 45e-6]))


def test_missing_arguments_fail():
    with pytest.raises(MeasureError):
        ramps.main([])
    with pytest.raises(MeasureError):
        ramps.main(["ramps_slow.txt", "ramps_run.log"])
