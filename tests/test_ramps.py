# ============================================================================
# test_ramps.py   known answers for the ramp threshold of the mismatch bench
# ============================================================================

import math
import os
import shutil

import numpy
import pytest

from benches import ramps
from benches.measure import MeasureError
from benches.ramps import event_contrasts, extrapolate, on_threshold, read_ramps

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
DATA = os.path.join(CASES, "ramps_data.txt")
LOG = os.path.join(CASES, "ramps_run.log")

# the case files follow ln(1 + c) = ln 1.2 + 9e-4 sqrt(rate) + 8e-6 rate
THRESHOLD = math.log(1.2)
ROOT = 9e-4
LINEAR = 8e-6
EXPECTED_PCT = 100 * (1.2 * math.exp(ROOT ** 2 / (2 * ramps.WINDOW)) - 1)


def case_data():
    return numpy.loadtxt(DATA)


def case_log():
    with open(LOG) as handle:
        return handle.read()


def write_case(folder, data=None, log=None):
    data_path, log_path = folder / "data.txt", folder / "run.log"
    numpy.savetxt(data_path, case_data() if data is None else data)
    log_path.write_text(case_log() if log is None else log)
    return str(data_path), str(log_path)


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
    figure, report = on_threshold(DATA, LOG)
    assert figure == pytest.approx(EXPECTED_PCT, abs=0.002)
    assert len(report) == 4


def test_main_prints_the_figure(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    ramps.main(["ramps_data.txt", "ramps_run.log"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == f"on_pct = {EXPECTED_PCT:.3f}"
    assert all(line.startswith("# ") for line in lines[:-1])


def test_ramp_lines_in_any_order(tmp_path):
    lines = case_log().splitlines()
    shuffled = [line for line in lines if not line.startswith("ramp:")]
    shuffled += [line for line in lines if line.startswith("ramp:")][::-1]
    data_path, log_path = write_case(tmp_path, log="\n".join(shuffled) + "\n")
    assert on_threshold(data_path, log_path)[0] == pytest.approx(EXPECTED_PCT, abs=0.002)


def test_contrast_is_taken_from_the_release_level():
    data = case_data()
    ramp_list = read_ramps(case_log())
    contrasts = event_contrasts(data[:, 0], data[:, 1], data[:, 2], data[:, 3], 1.2, ramp_list)
    assert contrasts == pytest.approx(model([1000, 2000, 4000]), abs=1e-6)
    doubled = event_contrasts(data[:, 0], 2 * data[:, 1], data[:, 2], data[:, 3], 1.2, ramp_list)
    assert doubled == pytest.approx(contrasts, abs=1e-12)


def test_time_steps_across_the_ramp_starts(tmp_path):
    data = case_data()
    starts = [ramp.start for ramp in read_ramps(case_log())]
    keep = numpy.all([numpy.abs(data[:, 0] - start) > 1.5e-6 for start in starts], axis=0)
    assert numpy.count_nonzero(~keep) >= 3
    data_path, log_path = write_case(tmp_path, data=data[keep])
    assert on_threshold(data_path, log_path)[0] == pytest.approx(EXPECTED_PCT, abs=0.002)


def test_later_events_in_a_ramp_are_ignored(tmp_path):
    data = case_data()
    second = (data[:, 0] > 270e-6) & (data[:, 0] < 290e-6)
    assert numpy.any(second)
    data[second, 2] = 1.2
    data_path, log_path = write_case(tmp_path, data=data)
    assert on_threshold(data_path, log_path)[0] == pytest.approx(EXPECTED_PCT, abs=0.002)


# ----------------------------------------------------------------------------
# Events that must fail the run
# ----------------------------------------------------------------------------

def test_off_event_fails(tmp_path):
    data = case_data()
    data[(data[:, 0] > 280e-6) & (data[:, 0] < 300e-6), 3] = 1.2
    with pytest.raises(MeasureError, match="OFF"):
        on_threshold(*write_case(tmp_path, data=data))


def test_swapped_columns_fail(tmp_path):
    data = case_data()
    data[:, [2, 3]] = data[:, [3, 2]]
    with pytest.raises(MeasureError):
        on_threshold(*write_case(tmp_path, data=data))


def test_inverted_event_line_fails(tmp_path):
    data = case_data()
    data[:, 2] = 1.2 - data[:, 2]
    with pytest.raises(MeasureError):
        on_threshold(*write_case(tmp_path, data=data))


def test_event_before_the_ramp_fails(tmp_path):
    data = case_data()
    data[(data[:, 0] > 60e-6) & (data[:, 0] < 80e-6), 2] = 1.2
    with pytest.raises(MeasureError, match="outside every ramp"):
        on_threshold(*write_case(tmp_path, data=data))


def test_pulse_that_starts_before_the_ramp_fails(tmp_path):
    data = case_data()
    data[(data[:, 0] > 80e-6) & (data[:, 0] < 100e-6), 2] = 1.2
    with pytest.raises(MeasureError, match="outside every ramp"):
        on_threshold(*write_case(tmp_path, data=data))


def test_ramp_without_event_fails(tmp_path):
    data = case_data()
    data[data[:, 0] > 690e-6, 2] = 0.0
    with pytest.raises(MeasureError, match="no ON event in the fast ramp"):
        on_threshold(*write_case(tmp_path, data=data))


def test_no_event_at_all_fails(tmp_path):
    data = case_data()
    data[:, 2] = 0.0
    with pytest.raises(MeasureError, match="no ON event"):
        on_threshold(*write_case(tmp_path, data=data))


def test_wrong_rate_in_the_log_fails(tmp_path):
    log = case_log().replace("ramp: middle 2000", "ramp: middle 4000").replace("ramp: fast 4000", "ramp: fast 2000")
    with pytest.raises(MeasureError, match="rises at"):
        on_threshold(*write_case(tmp_path, log=log))
    log = case_log().replace("ramp: slow 1000", "ramp: slow 500")
    with pytest.raises(MeasureError, match="rises at"):
        on_threshold(*write_case(tmp_path, log=log))


def test_falling_light_fails(tmp_path):
    data = case_data()
    data[:, 1] = 1 / data[:, 1]
    with pytest.raises(MeasureError):
        on_threshold(*write_case(tmp_path, data=data))


def test_low_rail_fails(tmp_path):
    data = case_data()
    data[:, 4] = 0.1
    with pytest.raises(MeasureError, match="rail"):
        on_threshold(*write_case(tmp_path, data=data))


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("log", [
    "",
    "ramp: slow 1000 6e-05 9e-05 0.0003\nramp: middle 2000 0.0004 0.00043 0.00056\n",
    "ramp: slow 1000 6e-05 9e-05\nramp: middle 2000 0.0004 0.00043 0.00056\nramp: fast 4000 0.00066 0.00069 0.00077\n",
    "ramp: slow 1000 6e-05 x 0.0003\nramp: middle 2000 0.0004 0.00043 0.00056\nramp: fast 4000 0.00066 0.00069 0.00077\n",
    "ramp: slow 1000 6e-05 9e-05 0.0003\nramp: middle 1000 0.0004 0.00043 0.00056\nramp: fast 4000 0.00066 0.00069 0.00077\n",
    "ramp: slow 1000 6e-05 9e-05 0.0005\nramp: middle 2000 0.0004 0.00043 0.00056\nramp: fast 4000 0.00066 0.00069 0.00077\n",
    "ramp: slow 1000 9e-05 6e-05 0.0003\nramp: middle 2000 0.0004 0.00043 0.00056\nramp: fast 4000 0.00066 0.00069 0.00077\n",
    "ramp: slow nan 6e-05 9e-05 0.0003\nramp: middle 2000 0.0004 0.00043 0.00056\nramp: fast 4000 0.00066 0.00069 0.00077\n",
])
def test_bad_ramp_lines_fail(log):
    with pytest.raises(MeasureError):
        read_ramps(log)


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        on_threshold(str(tmp_path / "absent.txt"), LOG)
    with pytest.raises(MeasureError):
        on_threshold(DATA, str(tmp_path / "absent.log"))


def test_garbled_data_fails(tmp_path):
    text = (tmp_path / "data.txt")
    shutil.copy(DATA, text)
    with open(text, "a") as handle:
        handle.write("8.1e-04 1.0 0.0 x 1.2\n")
    with pytest.raises(MeasureError):
        on_threshold(str(text), LOG)
    numpy.savetxt(text, case_data()[:, :4])
    with pytest.raises(MeasureError):
        on_threshold(str(text), LOG)


def test_data_that_stop_early_fail(tmp_path):
    data = case_data()
    with pytest.raises(MeasureError, match="cover"):
        on_threshold(*write_case(tmp_path, data=data[data[:, 0] < 750e-6]))


def test_missing_arguments_fail():
    with pytest.raises(MeasureError):
        ramps.main(["ramps_data.txt"])
