# ============================================================================
# test_model.py   known answers of the channel model in Icarus
# ============================================================================

import math
import os
import subprocess

import pytest

from model import icarus
from model.icarus import ModelError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

# Overdamped and without the Miller zero, the step threshold is the static
# one: ln(1 + T) = (trip - offset) / (gain x follower gain x slope).
STILL = {"PR_DAMPING": 2.0, "PR_ZERO_TAU": 0.0}
SCALE = -20.0 * 0.76 * 0.034
ON_EXPECTED = math.exp((-0.095 + 0.009) / SCALE) - 1
OFF_EXPECTED = math.exp((0.115 + 0.009) / SCALE) - 1


def test_static_thresholds(tmp_path):
    on = icarus.step_threshold(str(tmp_path), STILL, "on")
    off = icarus.step_threshold(str(tmp_path), STILL, "off", name="off")
    assert on == pytest.approx(ON_EXPECTED, abs=0.001)
    assert off == pytest.approx(OFF_EXPECTED, abs=0.001)


def test_gain_sets_the_threshold(tmp_path):
    doubled = dict(STILL, DIFF_GAIN=-40.0)
    on = icarus.step_threshold(str(tmp_path), doubled, "on")
    assert on == pytest.approx(math.exp(math.log(1 + ON_EXPECTED) / 2) - 1, abs=0.001)


def test_sequencer_codes(tmp_path):
    # ideal DAC weights: ON trips at the first code above 40 (1 + T), OFF at
    # the first code below 40 (1 + T)
    codes = icarus.run_sequencer(str(tmp_path), STILL, base=40)
    assert codes["on_code"] == math.ceil(40 * (1 + ON_EXPECTED))
    assert codes["off_code"] == math.floor(40 * (1 + OFF_EXPECTED))
    assert codes["on_found"] == 1 and codes["off_found"] == 1
    assert codes["on_events"] == 1 and codes["off_events"] == 1


def test_dac_transfer_sums_the_bits(tmp_path):
    weights = {"BIT0": 30e-12, "BIT5": 700e-12}
    currents = icarus.dac_transfer(str(tmp_path), weights)
    assert currents[1] - currents[0] == pytest.approx(30e-12, rel=1e-6)
    assert currents[32] - currents[0] == pytest.approx(700e-12, rel=1e-6)
    assert currents[40] - currents[0] == pytest.approx(700e-12 + 200e-12, rel=1e-6)


# ----------------------------------------------------------------------------
# Forced reset
# ----------------------------------------------------------------------------

def reset_events(folder, **settings):
    binary = os.path.join(folder, "reset_tb.vvp")
    overrides = [f"-Pmodel_reset_tb.{name}={value}" for name, value in settings.items()]
    subprocess.run(["iverilog", "-g2012", *overrides, "-o", binary, icarus.MODEL,
                    os.path.join(CASES, "model_reset_tb.sv")], check=True)
    return icarus.read_counts(icarus.run_bench(binary), ("on_events", "off_events"))


def test_step_at_the_reset_fall_is_stored_only_with_a_release_delay(tmp_path):
    assert reset_events(str(tmp_path), RELEASE_DELAY=40e-6)["on_events"] == 0
    assert reset_events(str(tmp_path), RELEASE_DELAY=20e-9)["on_events"] == 1


def test_short_reset_lasts_one_reset_width(tmp_path):
    inside = reset_events(str(tmp_path), HOLD_NS=100.0, STEP_AFTER_NS=1000.0)
    after = reset_events(str(tmp_path), HOLD_NS=100.0, STEP_AFTER_NS=30000.0)
    assert inside["on_events"] == 0
    assert after["on_events"] == 1


def test_negative_step_fires_off_only(tmp_path):
    counts = reset_events(str(tmp_path), RELEASE_DELAY=20e-9, CONTRAST=-0.35)
    assert counts == {"on_events": 0, "off_events": 1}


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_counts_must_be_printed_once():
    assert icarus.read_counts("on_code = 48\noff_code = 31\n", ("on_code", "off_code")) == {"on_code": 48, "off_code": 31}
    with pytest.raises(ModelError):
        icarus.read_counts("on_code = 48\n", ("on_code", "off_code"))
    with pytest.raises(ModelError):
        icarus.read_counts("on_code = 48\non_code = 47\n", ("on_code",))
    with pytest.raises(ModelError):
        icarus.read_counts("on_code = x\n", ("on_code",))


def test_bad_parameters_fail(tmp_path):
    with pytest.raises(ModelError):
        icarus.step_threshold(str(tmp_path), {"PR_SLOPE": float("nan")})
    with pytest.raises(ModelError):
        icarus.step_threshold(str(tmp_path), {"NO_SUCH_PARAMETER": 1.0})
    with pytest.raises(ModelError):
        icarus.step_threshold(str(tmp_path), {"pr slope": 1.0})
