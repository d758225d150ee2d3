# ============================================================================
# test_gmid.py   known answers for the gm/ID extraction
# ============================================================================

import math

import numpy
import pytest

from scripts.gmid import (GmidError, THRESHOLD_IC, characterize, gm_over_id, read_sweep,
                          thermal_voltage)

TEMPERATURE = 27
SLOPE       = 1.42
SPECIFIC    = 3.1e-7                             # A, for W/L = 1/2
THRESHOLD   = 0.55
STEP        = 0.002


# ----------------------------------------------------------------------------
# Synthetic sweeps
# ----------------------------------------------------------------------------

def ekv_current(gate_voltage, slope=SLOPE, specific=SPECIFIC, threshold=THRESHOLD):
    """Charge-based EKV drain current in saturation, ID = I_spec (q^2 + q)."""
    pinch = (numpy.asarray(gate_voltage) - threshold) / (slope * thermal_voltage(TEMPERATURE))

    # solve 2q + ln q = pinch by Newton steps on u = ln q
    log_charge = numpy.where(pinch < 0, pinch, numpy.log(numpy.maximum(pinch, 1e-9) / 2 + 0.5))
    for _ in range(60):
        charge = numpy.exp(log_charge)
        log_charge = log_charge - (2 * charge + log_charge - pinch) / (2 * charge + 1)
    charge = numpy.exp(log_charge)
    return specific * (charge ** 2 + charge)


def sweep():
    gate_voltage = numpy.arange(0, 1.8 + STEP / 2, STEP)
    return gate_voltage, ekv_current(gate_voltage)


def expected_ic(gm_id):
    """IC at a given gm/ID from gm/ID = 2 / (n UT (1 + sqrt(1 + 4 IC)))."""
    root = 2 / (gm_id * SLOPE * thermal_voltage(TEMPERATURE)) - 1
    return (root ** 2 - 1) / 4


# ----------------------------------------------------------------------------
# gm/ID
# ----------------------------------------------------------------------------

def test_exponential_gives_one_over_n_ut():
    gate_voltage = numpy.arange(0, 0.5, STEP)
    current = 1e-15 * numpy.exp(gate_voltage / (SLOPE * thermal_voltage(TEMPERATURE)))
    ratio = gm_over_id(gate_voltage, current)
    assert numpy.allclose(ratio, 1 / (SLOPE * thermal_voltage(TEMPERATURE)), rtol=1e-9)


def test_thermal_voltage():
    assert thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)


# ----------------------------------------------------------------------------
# EKV extraction
# ----------------------------------------------------------------------------

def test_slope_and_specific_current():
    gate_voltage, current = sweep()
    result = characterize(gate_voltage, current, TEMPERATURE, length=2, width=1)
    assert result["slope"] == pytest.approx(SLOPE, rel=0.01)
    assert result["specific"] == pytest.approx(SPECIFIC, rel=0.03)
    assert result["square"] == pytest.approx(2 * SPECIFIC, rel=0.03)


def test_threshold_voltage():
    gate_voltage, current = sweep()
    result = characterize(gate_voltage, current, TEMPERATURE, length=2, width=1)
    assert THRESHOLD_IC == pytest.approx(0.4263 ** 2 + 0.4263, rel=1e-3)
    assert result["threshold"] == pytest.approx(THRESHOLD, abs=0.003)


def test_sizing_points_follow_ekv():
    gate_voltage, current = sweep()
    result = characterize(gate_voltage, current, TEMPERATURE, length=2, width=1)
    for row in result["rows"]:
        if row["gm_id"] >= 1 / (SLOPE * thermal_voltage(TEMPERATURE)):
            assert row["vgs"] is None
            continue
        assert row["ic"] == pytest.approx(expected_ic(row["gm_id"]), rel=0.03)
        assert row["id_per_w"] == pytest.approx(row["ic"] * result["specific"], rel=1e-9)
        assert numpy.interp(row["vgs"], gate_voltage, current) == pytest.approx(row["id_per_w"], rel=0.02)


def test_wide_device_scales_current_per_width():
    gate_voltage, current = sweep()
    narrow = characterize(gate_voltage, current, TEMPERATURE, length=2, width=1)
    wide = characterize(gate_voltage, 4 * current, TEMPERATURE, length=2, width=4)
    assert wide["square"] == pytest.approx(narrow["square"], rel=1e-9)
    assert wide["rows"][2]["id_per_w"] == pytest.approx(narrow["rows"][2]["id_per_w"], rel=1e-9)


# ----------------------------------------------------------------------------
# Bad sweeps
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gate_voltage, current", [
    ([], []),
    ([0.1, 0.2, 0.3], [1e-12, 1e-11, 1e-10]),
    ([0.0, 0.1, 0.2, 0.3, 0.4], [1e-12, 1e-11, float("nan"), 1e-9, 1e-8]),
    ([0.0, 0.1, 0.1, 0.3, 0.4], [1e-12, 1e-11, 1e-10, 1e-9, 1e-8]),
    ([0.0, 0.1, 0.2, 0.3, 0.4], [1e-12, 0.0, 1e-10, 1e-9, 1e-8]),
    ([0.0, 0.1, 0.2, 0.3], [1e-12, 1e-11, 1e-10, 1e-9, 1e-8]),
    (["a", "b", "c", "d", "e"], [1, 2, 3, 4, 5]),
])
def test_garbled_sweep_raises(gate_voltage, current):
    with pytest.raises(GmidError):
        characterize(gate_voltage, current, TEMPERATURE, length=1)


def test_weak_inversion_only_raises():
    gate_voltage = numpy.arange(0, 0.3, STEP)
    with pytest.raises(GmidError, match="half"):
        characterize(gate_voltage, ekv_current(gate_voltage), TEMPERATURE, length=1)


def test_steeper_than_thermal_limit_raises():
    gate_voltage = numpy.arange(0, 0.5, STEP)
    current = 1e-15 * numpy.exp(gate_voltage / (0.8 * thermal_voltage(TEMPERATURE)))
    with pytest.raises(GmidError, match="1/UT"):
        characterize(gate_voltage, current, TEMPERATURE, length=1)


def test_floor_only_raises():
    gate_voltage = numpy.arange(0, 1, STEP)
    with pytest.raises(GmidError):
        characterize(gate_voltage, numpy.full(gate_voltage.size, 1e-15), TEMPERATURE, length=1)


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

def write_sweep(path, rows, header="v-sweep i(vdn0) i(vdn1)"):
    lines = [header] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def good_rows():
    gate_voltage = numpy.arange(0, 1.8 + STEP / 2, STEP)
    current = -ekv_current(gate_voltage)
    return numpy.column_stack([gate_voltage, current, 2 * current])


def test_read_sweep(tmp_path):
    path = tmp_path / "nmos_27.txt"
    write_sweep(path, good_rows())
    gate_voltage, currents = read_sweep(str(path), ["i(vdn0)", "i(vdn1)"])
    assert gate_voltage.size == 901 and currents.shape == (901, 2)
    assert math.isclose(currents[100, 1], 2 * currents[100, 0], rel_tol=1e-7)


@pytest.mark.parametrize("damage", ["empty", "header", "short", "word", "missing", "nan"])
def test_read_sweep_rejects_damage(tmp_path, damage):
    path = tmp_path / "nmos_27.txt"
    rows = good_rows()
    if damage == "empty":
        path.write_text("")
    elif damage == "header":
        write_sweep(path, rows, header="v-sweep i(vdn0) i(vdn2)")
    elif damage == "short":
        write_sweep(path, rows[:500])
    elif damage == "word":
        write_sweep(path, rows)
        path.write_text(path.read_text().replace("e-", "x-", 1))
    elif damage == "nan":
        rows[10, 1] = float("nan")
        write_sweep(path, rows)
    with pytest.raises(GmidError):
        read_sweep(str(path), ["i(vdn0)", "i(vdn1)"])
