# ============================================================================
# test_thresholds.py   known answers for the datasheet threshold script
# ============================================================================

import os
import subprocess
import sys

import pytest

from scripts.thresholds import CodeError, off_threshold, on_threshold

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts", "thresholds.py")


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_on_code_48_from_40_is_18_75_percent():
    assert on_threshold(48, 40) == pytest.approx(0.1875, abs=1e-12)


def test_off_code_31_from_40_is_minus_21_25_percent():
    assert off_threshold(31, 40) == pytest.approx(-0.2125, abs=1e-12)


def test_stored_code_41_case_reads_23_75_percent():
    assert on_threshold(50, 40) == pytest.approx(0.2375, abs=1e-12)


def test_half_lsb_points_the_right_way():
    # ON takes the middle of the LSB below its code, OFF the one above
    assert on_threshold(48, 40) < 48 / 40 - 1
    assert off_threshold(31, 40) > 31 / 40 - 1


def test_signs_are_not_swapped():
    assert on_threshold(41, 40) > 0
    assert off_threshold(39, 40) < 0


def test_another_base_scales_the_half_lsb():
    # half an LSB is 1.25 % of a base of 40 and 2.5 % of a base of 20
    assert on_threshold(24, 20) == pytest.approx(0.175, abs=1e-12)
    assert off_threshold(16, 20) == pytest.approx(-0.175, abs=1e-12)
    assert on_threshold(60, 50) == pytest.approx(0.19, abs=1e-12)


def test_command_line_prints_both():
    done = run("--base", "40", "--on", "48", "--off", "31")
    assert done.returncode == 0
    assert "on_pct = 18.750" in done.stdout
    assert "off_pct = -21.250" in done.stdout


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code", ["", "x", "48.5", "64", "-1", None, "nan"])
def test_a_garbled_code_fails(code):
    with pytest.raises(CodeError):
        on_threshold(code, 40)


def test_codes_on_the_wrong_side_of_the_base_fail():
    with pytest.raises(CodeError):
        on_threshold(39, 40)
    with pytest.raises(CodeError):
        off_threshold(41, 40)
    with pytest.raises(CodeError):
        on_threshold(5, 0)


def test_command_line_fails_without_codes_or_on_garbage():
    assert run("--base", "40").returncode == 1
    assert run("--base", "40", "--on", "4x").returncode == 1
    assert run("--on", "48").returncode != 0
