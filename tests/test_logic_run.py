# ============================================================================
# test_logic_run.py   counts read from the sequencer testbench output
# ============================================================================

import os

import pytest

from tb.run import RunError, main, parse_logic, parse_reset, read_count

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_passing_bench_reads_zero():
    assert parse_logic(case("logic_pass.log")) == 0


def test_failing_bench_reads_its_count():
    assert parse_logic(case("logic_fail.log")) == 2


def test_reset_counts():
    assert parse_reset(case("reset_pass.log")) == 0
    assert parse_reset(case("reset_fail.log")) == 3


def test_count_is_read_from_its_own_name():
    text = "samples = 40006\nunknown_outputs = 7\n"
    assert read_count(text, "unknown_outputs") == 7
    assert read_count(text, "samples") == 40006


# ----------------------------------------------------------------------------
# Missing and garbled output
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    "nominal search from 40: on_code 48 (found 1), off_code 31 (found 1)\n",
    "failures = \n",
    "failures = -1\n",
    "failures = 0.5\n",
    "failures = none\n",
    "failures = 0\nfailures = 0\n",
])
def test_garbled_logic_output_fails(text):
    with pytest.raises(RunError):
        parse_logic(text)


def test_count_that_disagrees_with_the_listed_failures_fails():
    with pytest.raises(RunError):
        parse_logic(case("logic_fail.log").replace("failures = 2", "failures = 0"))
    with pytest.raises(RunError):
        parse_logic(case("logic_fail.log").replace("failures = 2", "failures = 3"))


def test_bench_without_a_search_fails():
    with pytest.raises(RunError):
        parse_logic("failures = 0\n")


@pytest.mark.parametrize("text", [
    "",
    "samples = 40006\nsearches = 192\n",
    "unknown_outputs = 0\n",
    "samples = 40006\nunknown_outputs = 0\n",
    "samples = 0\nsearches = 192\nunknown_outputs = 0\n",
    "samples = 40006\nsearches = 0\nunknown_outputs = 0\n",
    "samples = 40006\nsearches = 192\nunknown_outputs = x\n",
    "samples = 40006\nsearches = 192\nunknown_outputs = 1\n",
])
def test_garbled_reset_output_fails(text):
    with pytest.raises(RunError):
        parse_reset(text)


def test_missing_sequencer_source_fails(tmp_path):
    with pytest.raises(RunError, match="missing"):
        main(["--rtl", str(tmp_path / "gulpix_seq.sv"), "--work", str(tmp_path)])


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "gulpix_seq.sv"
    broken.write_text("module gulpix_seq (input logic clk\nendmodule\n")
    with pytest.raises(RunError, match="compiling"):
        main(["--rtl", str(broken), "--work", str(tmp_path)])
