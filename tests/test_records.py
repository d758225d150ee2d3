# ============================================================================
# test_records.py   long model records on known parameters
# ============================================================================

import os
import subprocess
import sys

import pytest

from model import records

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "model.records", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_trials_stretch_only_below_the_reference():
    assert records.stretch(1e-9) == 1.0
    assert records.stretch(10e-9) == 1.0
    assert records.stretch(10e-12) == pytest.approx(10.0)


def test_dac_record_of_unequal_bits(tmp_path):
    parameters = tmp_path / "parameters.txt"
    parameters.write_text("BIT4 420e-12\n")
    output = tmp_path / "dac.txt"
    done = run("dac", str(parameters), str(output))
    assert done.returncode == 0, done.stderr
    figures = dict(line[2:].split(" = ") for line in output.read_text().splitlines() if " = " in line)
    # bit 4 at 16.8 units of 25 pA leaves only 5 pA from code 31 to 32
    lsb = (1575e-12 + 20e-12) / 63
    assert float(figures["lsb_pa"]) == pytest.approx(1e12 * lsb, rel=1e-4)
    assert float(figures["min_step_lsb"]) == pytest.approx(5e-12 / lsb, abs=1e-3)
    assert float(figures["dnl_lsb"]) == pytest.approx(1 - 5e-12 / lsb, abs=1e-3)


def test_record_without_parameters_fails(tmp_path):
    assert run("dac", str(tmp_path / "absent.txt"), str(tmp_path / "dac.txt")).returncode != 0
    assert run("dac", os.path.join(CASES, "fit_parameters_garbled.txt"), str(tmp_path / "dac.txt")).returncode != 0
