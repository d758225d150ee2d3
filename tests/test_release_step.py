# ============================================================================
# test_release_step.py   first code step taken with the reset release
# ============================================================================

import math
import os
import re
import shutil
import subprocess

import pytest

from scripts.thresholds import on_threshold
from tb.run import LOGIC_BENCH, MODEL, ROOT, simulate

PATCH = os.path.join(ROOT, "tests", "cases", "first_step_with_release.patch")
BASE = 40

# Model chain from VPR to VDIFF, set here so that the trip point gives a known
# threshold. It lies just under 20 % so that code 48 trips cleanly.
THRESHOLD = 0.199
PR_SLOPE = 0.034
SF_GAIN = 0.76
DIFF_GAIN = -20.0
RESET_OFFSET = -9e-3
ON_TRIP = RESET_OFFSET + DIFF_GAIN * SF_GAIN * PR_SLOPE * math.log(1 + THRESHOLD)
MODEL_PARAMETERS = (f".PR_SLOPE({PR_SLOPE}), .SF_GAIN({SF_GAIN}), .DIFF_GAIN({DIFF_GAIN}), "
                    f".RESET_OFFSET({RESET_OFFSET}), .ON_TRIP({ON_TRIP:.6f})")

SEQUENCER_LIMIT = 2.5


def first_on_code(rtl, work):
    text = simulate([rtl, MODEL, LOGIC_BENCH], "gulpix_seq_tb", str(work),
                    extra=["-DNOMINAL_MODEL=" + MODEL_PARAMETERS])
    codes = re.findall(r"^nominal search from 40: on_code (\d+) \(found 1\)", text, re.M)
    assert codes, "the testbench printed no ON code"
    return int(codes[0])


def error_pct(on_code):
    return 100 * (on_threshold(on_code, BASE) - THRESHOLD)


def test_sequencer_reads_the_threshold(tmp_path):
    on_code = first_on_code(os.path.join(ROOT, "rtl", "gulpix_seq.sv"), tmp_path)
    assert on_code == 48
    assert abs(error_pct(on_code)) <= SEQUENCER_LIMIT


@pytest.mark.xfail(strict=True, reason="the model's 1 us release delay leaves the stored level "
                   "near code 40, so the first step taken with the release still reads ON at code 48")
def test_first_step_with_release_misreads(tmp_path):
    shutil.copytree(os.path.join(ROOT, "rtl"), tmp_path / "rtl")
    result = subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", PATCH],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    on_code = first_on_code(str(tmp_path / "rtl" / "gulpix_seq.sv"), tmp_path)
    print(f"ON code {on_code}, threshold {100 * on_threshold(on_code, BASE):.2f} %, "
          f"error {error_pct(on_code):+.2f} %")
    assert error_pct(on_code) > SEQUENCER_LIMIT
