# ============================================================================
# test_ramps_off.py   known answers for the OFF ramps and the sample summary
# ============================================================================

import math
import os
import subprocess
import sys

import numpy
import pytest

from benches import ramps
from benches.measure import MeasureError
from benches.ramps import event_contrast, extrapolate, read_ramps, read_samples, sample_summary, summary_line, threshold

ROOT_DIR = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT_DIR, "tests", "cases")
LOG = os.path.join(CASES, "ramps_off_run.log")
ON_LOG = os.path.join(CASES, "ramps_run.log")
NAMES = ("slow", "middle", "fast")

# the OFF case files follow ln(1 + c) = ln 0.8 - 9e-4 sqrt(rate) - 8e-6 rate
THRESHOLD = math.log(0.8)
ROOT = 9e-4
LINEAR = 8e-6
EXPECTED_PCT = 100 * (0.8 * math.exp(-ROOT ** 2 / (2 * ramps.WINDOW)) - 1)
RATES = [1000, 2000, 4000]


def case_data(name):
    return numpy.loadtxt(os.path.join(CASES, f"ramps_off_{name}.txt"))


def case_log():
    with open(LOG) as handle:
        return handle.read()


def write_case(folder, log=None, **changed):
    for name in NAMES:
        numpy.savetxt(folder / f"ramps_off_{name}.txt", changed.get(name, case_data(name)))
    log_path = folder / "run.log"
    log_path.write_text(case_log() if log is None else log)
    return str(log_path)


def falling(rates, threshold=THRESHOLD, root=ROOT, linear=LINEAR):
    return [threshold - root * math.sqrt(rate) - linear * rate for rate in rates]


# ----------------------------------------------------------------------------
# Extrapolation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("threshold, root, linear", [(math.log(0.8), 9e-4, 8e-6), (math.log(0.85), 4e-4, 2e-5),
                                                     (math.log(0.7), 2e-3, 1e-6)])
def test_off_extrapolation_recovers_the_model(threshold, root, linear):
    figure, zero_rate, found_root, found_linear = extrapolate(RATES, falling(RATES, threshold, root, linear),
                                                              240e-6, "off")
    assert zero_rate == pytest.approx(threshold, abs=1e-9)
    assert found_root == pytest.approx(root, rel=1e-6)
    assert found_linear == pytest.approx(linear, rel=1e-6)
    assert figure == pytest.approx(threshold - root ** 2 / 480e-6, abs=1e-9)


def test_off_window_term_lies_beyond_the_threshold():
    short = extrapolate(RATES, falling(RATES), 120e-6, "off")[0]
    long = extrapolate(RATES, falling(RATES), 240e-6, "off")[0]
    assert long < THRESHOLD
    assert THRESHOLD - short == pytest.approx(2 * (THRESHOLD - long), rel=1e-6)


def test_off_mirrors_on():
    on = extrapolate(RATES, [-value for value in falling(RATES)], 240e-6, "on")
    off = extrapolate(RATES, falling(RATES), 240e-6, "off")
    assert off[:2] == pytest.approx([-value for value in on[:2]], abs=1e-12)
    assert off[2:] == pytest.approx(on[2:], rel=1e-9)


def test_off_rate_order_does_not_matter():
    forward = extrapolate(RATES, falling(RATES), 240e-6, "off")
    backward = extrapolate(RATES[::-1], falling(RATES)[::-1], 240e-6, "off")
    assert forward == pytest.approx(backward, abs=1e-12)


@pytest.mark.parametrize("contrasts, polarity", [
    (falling(RATES), "on"),
    ([-value for value in falling(RATES)], "off"),
    ([-0.25, -0.26, -0.24], "off"),
    (falling(RATES, -0.2, -1e-3, 5e-5), "off"),
])
def test_swapped_sign_or_shrinking_lag_fails(contrasts, polarity):
    with pytest.raises(MeasureError):
        extrapolate(RATES, contrasts, 240e-6, polarity)


def test_unknown_polarity_fails():
    with pytest.raises(MeasureError):
        extrapolate(RATES, falling(RATES), 240e-6, "both")


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_known_answer_from_the_off_case_files():
    figure, report = threshold(LOG, "off")
    assert figure == pytest.approx(EXPECTED_PCT, abs=0.002)
    assert len(report) == 4
    assert "OFF at" in report[0]


def test_off_contrasts_from_the_release_level():
    contrasts = []
    for ramp in read_ramps(case_log()):
        data = case_data(ramp.name)
        contrasts.append(event_contrast(data[:, 0], data[:, 1], data[:, 2], data[:, 3], 1.2, ramp, "off"))
    assert contrasts == pytest.approx(falling(RATES), abs=1e-6)


def test_main_prints_the_off_figure(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    ramps.main(["--polarity", "off", "ramps_off_run.log"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == f"off_pct = {EXPECTED_PCT:.3f}"
    assert all(line.startswith("# ") for line in lines[:-1])


def test_on_is_still_the_default(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    expected = f"on_pct = {100 * (1.2 * math.exp(ROOT ** 2 / (2 * ramps.WINDOW)) - 1):.3f}"
    ramps.main(["ramps_run.log"])
    assert capsys.readouterr().out.splitlines()[-1] == expected
    ramps.main(["--polarity", "on", "ramps_run.log"])
    assert capsys.readouterr().out.splitlines()[-1] == expected


@pytest.mark.parametrize("arguments", [
    ["--polarity"],
    ["--polarity", "up", "ramps_off_run.log"],
    ["--polarity", "off"],
    ["ramps_off_run.log", "off"],
])
def test_bad_arguments_fail(arguments, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    with pytest.raises(MeasureError):
        ramps.main(arguments)


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------

def test_on_run_read_as_off_fails():
    with pytest.raises(MeasureError, match="ON event fired"):
        threshold(ON_LOG, "off")


def test_off_run_read_as_on_fails():
    with pytest.raises(MeasureError, match="OFF event fired"):
        threshold(LOG, "on")


def test_swapped_event_columns_fail(tmp_path):
    data = case_data("middle")
    data[:, [2, 3]] = data[:, [3, 2]]
    with pytest.raises(MeasureError):
        threshold(write_case(tmp_path, middle=data), "off")


def test_on_event_in_an_off_run_fails(tmp_path):
    data = case_data("slow")
    data[(data[:, 0] > 100e-6) & (data[:, 0] < 120e-6), 2] = 1.2
    with pytest.raises(MeasureError, match="ON event fired"):
        threshold(write_case(tmp_path, slow=data), "off")


def test_off_event_before_its_ramp_fails(tmp_path):
    data = case_data("middle")
    data[(data[:, 0] > 55e-6) & (data[:, 0] < 65e-6), 3] = 1.2
    with pytest.raises(MeasureError, match="outside the middle ramp"):
        threshold(write_case(tmp_path, middle=data), "off")


def test_off_ramp_without_event_fails(tmp_path):
    data = case_data("fast")
    data[:, 3] = 0.0
    ramp_end = float(case_log().split("ramps_off_fast.txt")[0].split()[-1])
    tail = numpy.array([[ramp_end, 0.9 * math.exp(-4000 * (ramp_end - 70e-6)), 0.0, 0.0, 1.2]])
    with pytest.raises(MeasureError, match="no OFF event in the fast ramp"):
        threshold(write_case(tmp_path, fast=numpy.vstack([data, tail])), "off")


def test_rising_light_in_an_off_run_fails(tmp_path):
    data = case_data("slow")
    data[:, 1] = 1 / data[:, 1]
    with pytest.raises(MeasureError, match="falls at"):
        threshold(write_case(tmp_path, slow=data), "off")


def test_wrong_off_rate_in_the_log_fails(tmp_path):
    log = case_log().replace("ramp: slow 1000", "ramp: slow 2000").replace("ramp: middle 2000", "ramp: middle 1000")
    with pytest.raises(MeasureError, match="falls at"):
        threshold(write_case(tmp_path, log=log), "off")


def test_missing_and_garbled_off_input_fails(tmp_path):
    with pytest.raises(MeasureError):
        threshold(str(tmp_path / "absent.log"), "off")
    log_path = write_case(tmp_path)
    with open(tmp_path / "ramps_off_slow.txt", "a") as handle:
        handle.write("8.1e-04 1.0 0.0 x 1.2\n")
    with pytest.raises(MeasureError):
        threshold(log_path, "off")
    log_path = write_case(tmp_path, log="ramp: slow 1000 4e-05 7e-05 0.0003 ramps_off_slow.txt\n")
    with pytest.raises(MeasureError):
        threshold(log_path, "off")


# ----------------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------------

def write_samples(folder, values, corner="typical", name="off_pct"):
    for sample, value in values.items():
        run = folder / "spec" / "mismatch_off" / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"# slow ramp at 1000 /s: OFF at -21.000 %\n{name} = {value}\n")
    return str(folder)


def test_summary_of_known_samples():
    found = sample_summary({1: -20.0, 2: -21.0, 3: -19.5})
    assert found["mean"] == pytest.approx(-60.5 / 3)
    assert found["sigma"] == pytest.approx(math.sqrt(((1 / 6) ** 2 + (5 / 6) ** 2 + (2 / 3) ** 2) / 2))
    assert (found["lowest"], found["highest"], found["worst"]) == (2, 3, 2)


def test_worst_sample_on_either_side_and_in_either_order():
    low_side = {1: -20.0, 2: -21.0, 3: -19.5}
    high_side = {1: -20.0, 2: -20.5, 3: -19.0}
    assert sample_summary(low_side)["worst"] == 2
    assert sample_summary(high_side)["worst"] == 3
    assert sample_summary(dict(reversed(list(low_side.items()))))["worst"] == 2
    assert sample_summary(dict(reversed(list(high_side.items()))))["worst"] == 3


def test_summary_needs_two_samples():
    with pytest.raises(MeasureError):
        sample_summary({1: -20.0})


def test_samples_read_from_the_run_folders(tmp_path):
    folder = write_samples(tmp_path, {1: -20.0, 2: -21.0, 3: -19.5})
    values = read_samples(folder, "mismatch_off", "typical", "off_pct", 3)
    assert values == {1: -20.0, 2: -21.0, 3: -19.5}
    line = summary_line("typical", values)
    assert line.startswith("typical: 3 samples, sigma 0.764 %, mean -20.167 %, worst -21.000 % (sample 2)")


@pytest.mark.parametrize("count, corner, name", [(4, "typical", "off_pct"), (2, "typical", "off_pct"),
                                                 (3, "fast_hot", "off_pct"), (3, "typical", "on_pct"),
                                                 (1, "typical", "off_pct")])
def test_samples_that_do_not_match_fail(tmp_path, count, corner, name):
    folder = write_samples(tmp_path, {1: -20.0, 2: -21.0, 3: -19.5})
    with pytest.raises(MeasureError):
        read_samples(folder, "mismatch_off", corner, name, count)


@pytest.mark.parametrize("text", ["", "off_pct = x\n", "off_pct = nan\n", "off_pct = -20\noff_pct = -21\n",
                                  "off_pct =\n"])
def test_garbled_sample_logs_fail(tmp_path, text):
    folder = write_samples(tmp_path, {1: -20.0, 2: -21.0})
    (tmp_path / "spec" / "mismatch_off" / "typical_sample_2" / "post.log").write_text(text)
    with pytest.raises(MeasureError):
        read_samples(folder, "mismatch_off", "typical", "off_pct", 2)


def test_missing_sample_log_fails(tmp_path):
    folder = write_samples(tmp_path, {1: -20.0, 2: -21.0})
    os.remove(tmp_path / "spec" / "mismatch_off" / "typical_sample_1" / "post.log")
    with pytest.raises(MeasureError):
        read_samples(folder, "mismatch_off", "typical", "off_pct", 2)
    with pytest.raises(MeasureError):
        read_samples(str(tmp_path / "absent"), "mismatch_off", "typical", "off_pct", 2)


def test_samples_command_exits_non_zero_on_a_lost_sample(tmp_path):
    write_samples(tmp_path, {1: -20.0, 2: -21.0})
    command = [sys.executable, "-m", "benches.ramps", "samples", str(tmp_path), "mismatch_off", "typical", "off_pct"]
    done = subprocess.run(command + ["2"], cwd=ROOT_DIR, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("typical: 2 samples")
    done = subprocess.run(command + ["3"], cwd=ROOT_DIR, capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""
    done = subprocess.run(command + ["x"], cwd=ROOT_DIR, capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""
