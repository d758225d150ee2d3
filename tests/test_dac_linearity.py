# ============================================================================
# test_dac_linearity.py   known answers for the DAC linearity figures
# ============================================================================

import pytest

from benches.dac_linearity import linearity, main, read_currents

LSB = 25e-12
OFFSET = 0.1e-9


def currents_from_steps(steps):
    levels = [0.0]
    for step in steps:
        levels.append(levels[-1] + step)
    return [OFFSET + LSB * level for level in levels]


def currents_from_levels(changes):
    return [OFFSET + LSB * (code + changes.get(code, 0.0)) for code in range(64)]


def write_currents(path, currents):
    path.write_text("".join(f" {code:.10e}  {current:.10e} \n" for code, current in enumerate(currents)))
    return path


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_ideal_ramp():
    figures = linearity(currents_from_steps([1.0] * 63))
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["min_step_lsb"] == pytest.approx(1)


def test_one_wide_step_keeps_endpoints():
    # Codes 32 to 62 sit half an LSB high, so step 31 to 32 is 1.5 LSB and step 62 to 63 is 0.5 LSB.
    figures = linearity(currents_from_levels({code: 0.5 for code in range(32, 63)}))
    assert figures["dnl_lsb"] == pytest.approx(0.5)
    assert figures["inl_lsb"] == pytest.approx(0.5)
    assert figures["min_step_lsb"] == pytest.approx(0.5)


def test_endpoint_fit_rescales_the_lsb():
    steps = [1.0] * 63
    steps[31] = 1.5
    figures = linearity(currents_from_steps(steps))
    lsb = 63.5 / 63
    assert figures["dnl_lsb"] == pytest.approx(1.5 / lsb - 1)
    assert figures["min_step_lsb"] == pytest.approx(1 / lsb)
    assert figures["inl_lsb"] == pytest.approx(abs(31 - 31 * lsb) / lsb)


def test_figures_do_not_scale_with_the_lsb():
    steps = [1.0] * 63
    steps[10] = 1.4
    steps[40] = 0.6
    base = linearity(currents_from_steps(steps))
    doubled = linearity([2 * current for current in currents_from_steps(steps)])
    assert doubled == pytest.approx(base)
    assert base["dnl_lsb"] == pytest.approx(0.4)


def test_non_monotonic_step_is_negative():
    figures = linearity(currents_from_levels({32: -1.2}))
    assert figures["min_step_lsb"] == pytest.approx(-0.2)
    assert figures["dnl_lsb"] == pytest.approx(1.2)
    assert figures["inl_lsb"] == pytest.approx(1.2)


# ----------------------------------------------------------------------------
# Worst cases in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, worst", [
    (0.7, -0.4, 0.7), (-0.4, 0.7, 0.7), (-0.7, 0.4, 0.7), (0.4, -0.7, 0.7)])
def test_inl_takes_the_larger_error(first, second, worst):
    figures = linearity(currents_from_levels({10: first, 50: second}))
    assert figures["inl_lsb"] == pytest.approx(worst)


@pytest.mark.parametrize("wide, narrow", [(5, 40), (40, 5)])
def test_dnl_takes_the_larger_positive_step(wide, narrow):
    steps = [1.0] * 63
    steps[wide] = 1.6
    steps[narrow] = 0.7
    steps[60] = 0.7
    figures = linearity(currents_from_steps(steps))
    assert figures["dnl_lsb"] == pytest.approx(0.6)
    assert figures["min_step_lsb"] == pytest.approx(0.7)


@pytest.mark.parametrize("narrow, wide", [(5, 40), (40, 5)])
def test_dnl_takes_the_larger_negative_step(narrow, wide):
    steps = [1.0] * 63
    steps[narrow] = 0.4
    steps[wide] = 1.3
    steps[60] = 1.3
    figures = linearity(currents_from_steps(steps))
    assert figures["dnl_lsb"] == pytest.approx(0.6)
    assert figures["min_step_lsb"] == pytest.approx(0.4)


@pytest.mark.parametrize("smaller, larger", [(12, 50), (50, 12)])
def test_min_step_takes_the_smaller_step(smaller, larger):
    steps = [1.0] * 63
    steps[smaller] = 0.3
    steps[larger] = 0.5
    steps[60] = 2.2
    figures = linearity(currents_from_steps(steps))
    assert figures["min_step_lsb"] == pytest.approx(0.3)


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("count", [0, 63, 65])
def test_wrong_count_fails(count):
    with pytest.raises(ValueError):
        linearity([LSB * code for code in range(count)])


def test_flat_or_falling_fails():
    with pytest.raises(ValueError):
        linearity([OFFSET] * 64)
    with pytest.raises(ValueError):
        linearity([OFFSET - LSB * code for code in range(64)])


def test_nan_fails():
    currents = currents_from_steps([1.0] * 63)
    currents[20] = float("nan")
    with pytest.raises(ValueError):
        linearity(currents)


def test_file_round_trip(tmp_path):
    currents = currents_from_levels({32: -1.2})
    assert read_currents(write_currents(tmp_path / "dac_currents.txt", currents)) == pytest.approx(currents)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "dac_currents.txt"
    path.write_text("")
    with pytest.raises(ValueError):
        linearity(read_currents(path))


def test_short_file_fails(tmp_path):
    path = write_currents(tmp_path / "dac_currents.txt", currents_from_steps([1.0] * 62))
    with pytest.raises(ValueError):
        linearity(read_currents(path))


@pytest.mark.parametrize("garble", ["7 x", "abc", "3.0e-11", "9 1.0e-11", "7 1.0e-11 2.0e-11"])
def test_garbled_line_fails(tmp_path, garble):
    lines = write_currents(tmp_path / "good.txt", currents_from_steps([1.0] * 63)).read_text().split("\n")
    lines[7] = garble
    path = tmp_path / "dac_currents.txt"
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        read_currents(path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_command_prints_figures(tmp_path, capsys):
    path = write_currents(tmp_path / "dac_currents.txt", currents_from_levels({32: -1.2}))
    assert main(["dac_linearity.py", str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert set(printed) == {"inl_lsb", "min_step_lsb", "dnl_lsb"}
    assert float(printed["min_step_lsb"]) == pytest.approx(-0.2, abs=1e-4)


def test_command_reads_the_run_folder(tmp_path, capsys, monkeypatch):
    write_currents(tmp_path / "dac_currents.txt", currents_from_steps([1.0] * 63))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["dac_linearity.py"]) == 0
    assert "dnl_lsb = 0.0000" in capsys.readouterr().out


def test_command_fails_without_a_file(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["dac_linearity.py"]) != 0
    assert "=" not in capsys.readouterr().out
