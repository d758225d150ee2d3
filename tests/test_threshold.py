# ============================================================================
# test_threshold.py   bisection and trial judgement of the threshold search
# ============================================================================

import pytest

from benches import threshold
from benches.threshold import SearchError, bisect, judge, read_trial


def oracle(limit):
    return lambda contrast: contrast >= limit if limit > 0 else contrast <= limit


@pytest.mark.parametrize("limit", [0.183, 0.05, 0.41])
def test_on_threshold_found(limit):
    found = bisect(oracle(limit), 0.04, 0.50, 0.001)
    assert abs(found - limit) <= 0.0005


@pytest.mark.parametrize("limit", [-0.201, -0.06, -0.44])
def test_off_threshold_found_in_either_order(limit):
    assert abs(bisect(oracle(limit), -0.50, -0.04, 0.001) - limit) <= 0.0005
    assert abs(bisect(oracle(limit), -0.04, -0.50, 0.001) - limit) <= 0.0005


def test_threshold_outside_bracket_fails():
    with pytest.raises(SearchError):
        bisect(oracle(0.02), 0.04, 0.50, 0.001)
    with pytest.raises(SearchError):
        bisect(oracle(0.60), 0.04, 0.50, 0.001)


def test_search_brackets_take_eight_trials_and_reach_past_the_limits():
    for polarity, limit in (("on", 0.2013), ("off", -0.1987)):
        low, high = threshold.BRACKETS[polarity]
        assert min(abs(low), abs(high)) < 0.15 and max(abs(low), abs(high)) > 0.25
        tried = []
        fires = oracle(limit)
        found = bisect(lambda c: tried.append(c) or fires(c), low, high, threshold.RESOLUTION)
        assert abs(found - limit) <= threshold.RESOLUTION / 2
        assert len(tried) == 8


def test_answer_lies_between_a_quiet_and_a_firing_trial():
    # a threshold just inside an end makes the search close on that end,
    # which must then be tried
    for limit, low, high in ((0.0805, 0.08, 0.33), (0.3295, 0.08, 0.33), (-0.3295, -0.08, -0.33)):
        tried = []
        fires = oracle(limit)
        found = bisect(lambda c: tried.append(c) or fires(c), low, high, 0.001)
        quiet = [c for c in tried if not fires(c)]
        fired = [c for c in tried if fires(c)]
        assert quiet and fired
        assert min(abs(c) for c in fired) >= abs(found) >= max(abs(c) for c in quiet)


TRIAL = """
before_on = 1.0e-03
before_off = 2.0e-03
after_on = {on}
after_off = {off}
rail = 1.2
"""


def test_judge_reads_polarity():
    fired_on = read_trial(TRIAL.format(on="1.19", off="0.001"))
    assert judge(fired_on, "on") is True
    quiet = read_trial(TRIAL.format(on="0.3", off="0.001"))
    assert judge(quiet, "on") is False
    fired_off = read_trial(TRIAL.format(on="0.001", off="1.18"))
    assert judge(fired_off, "off") is True
    with pytest.raises(SearchError):
        judge(fired_off, "on")
    with pytest.raises(SearchError):
        judge(fired_on, "off")


def test_event_before_step_fails():
    values = read_trial(TRIAL.format(on="0.0", off="0.0").replace("before_on = 1.0e-03", "before_on = 1.1"))
    with pytest.raises(SearchError):
        judge(values, "on")


def test_missing_or_garbled_trial_fails():
    with pytest.raises(SearchError):
        read_trial("after_on = 1.2\nrail = 1.2\n")
    with pytest.raises(SearchError):
        read_trial(TRIAL.format(on="nan?x", off="0"))
    with pytest.raises(SearchError):
        read_trial("")


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SearchError):
        threshold.main(["--polarity", "on"])
