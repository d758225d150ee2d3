# ============================================================================
# test_threshold.py   bisection and trial judgement of the threshold search
# ============================================================================

import pytest

from benches import threshold
from benches.threshold import SearchError, bisect, judge, read_trial, search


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


def test_wide_brackets_take_eight_trials_and_reach_past_the_limits():
    for polarity, limit in (("on", 0.2013), ("off", -0.1987)):
        low, high = threshold.BRACKETS[polarity]
        assert min(abs(low), abs(high)) < 0.15 and max(abs(low), abs(high)) > 0.25
        tried = []
        fires = oracle(limit)
        found = bisect(lambda c: tried.append(c) or fires(c), low, high, threshold.RESOLUTION)
        assert abs(found - limit) <= threshold.RESOLUTION / 2
        assert len(tried) == 8


# ----------------------------------------------------------------------------
# Search from the narrow bracket
# ----------------------------------------------------------------------------

def run_search(polarity, limit):
    tried = []
    fires = oracle(limit)
    found = search(lambda c: tried.append(c) or fires(c), threshold.GUESSES[polarity], threshold.BRACKETS[polarity],
                   threshold.RESOLUTION)
    return found, tried, fires


@pytest.mark.parametrize("polarity, limit", [("on", 0.2013), ("on", 0.1951), ("on", 0.2107),
                                             ("off", -0.1987), ("off", -0.2104), ("off", -0.1913)])
def test_design_thresholds_take_five_trials(polarity, limit):
    found, tried, _ = run_search(polarity, limit)
    assert abs(found - limit) <= threshold.RESOLUTION / 2
    assert len(tried) == 5


@pytest.mark.parametrize("polarity, limits", [("on", (0.12, 0.28)), ("off", (-0.12, -0.28))])
def test_any_threshold_near_the_rows_gives_a_figure(polarity, limits):
    low, high = limits
    for index in range(161):
        limit = low + (high - low) * index / 160 + 0.00013
        found, tried, fires = run_search(polarity, limit)
        assert abs(found - limit) <= threshold.RESOLUTION / 2
        assert len(tried) <= 14
        quiet = [c for c in tried if not fires(c)]
        fired = [c for c in tried if fires(c)]
        assert quiet and fired
        assert min(abs(c) for c in fired) >= abs(found) >= max(abs(c) for c in quiet)
        assert min(abs(c) for c in fired) - max(abs(c) for c in quiet) <= threshold.RESOLUTION * (1 + 1e-9)


@pytest.mark.parametrize("polarity, limit", [("on", 0.07), ("on", 0.34), ("off", -0.07), ("off", -0.34)])
def test_threshold_outside_the_wide_bracket_fails(polarity, limit):
    with pytest.raises(SearchError, match="bracket"):
        run_search(polarity, limit)


def test_guess_outside_the_wide_bracket_fails():
    with pytest.raises(SearchError):
        search(oracle(0.2), (0.05, 0.1), (0.08, 0.33), 0.001)
    with pytest.raises(SearchError):
        search(oracle(-0.2), (-0.3, -0.35), (-0.33, -0.08), 0.001)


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


def test_main_searches_both_polarities(monkeypatch, capsys, tmp_path):
    class Oracle:
        tried = []

        def __init__(self, folder, header, netlist):
            pass

        def fires(self, polarity, contrast):
            Oracle.tried.append(polarity)
            return contrast >= 0.2031 if polarity == "on" else contrast <= -0.1987

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setattr(threshold, "Channel", Oracle)
    threshold.main(["--polarity", "both"])
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2
    assert abs(float(lines[0].split("=")[1]) - 20.31) <= 0.05 and lines[0].startswith("on_pct = ")
    assert abs(float(lines[1].split("=")[1]) + 19.87) <= 0.05 and lines[1].startswith("off_pct = ")
    assert Oracle.tried.count("on") == 5 and Oracle.tried.count("off") == 5
