#!/usr/bin/env python3
# ============================================================================
# records.py   long records of the fitted model, outside CI
# ============================================================================

import argparse
import math
import os
import sys
import tempfile

from benches.dac_linearity import linearity
from benches.threshold import SearchError
from model.fit import I_REF, FitError, read_parameters
from model.icarus import ModelError, dac_transfer, run_sequencer, step_threshold
from scripts.thresholds import CodeError, off_threshold, on_threshold

LIGHT_LEVELS = (10e-12, 20e-12, 50e-12, 100e-12, 200e-12, 500e-12, 1e-9, 2e-9, 5e-9, 10e-9)
BASES = range(8, 53, 2)
FAILURES = (FitError, ModelError, SearchError, CodeError)


def stretch(level):
    """Time scale of a trial at `level`; the photoreceptor slows as the light falls."""
    return max(1.0, math.sqrt(I_REF / level))


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def threshold_record(parameters, folder):
    lines = ["# light_na  on_pct  off_pct  stretch"]
    failed = 0
    for level in LIGHT_LEVELS:
        try:
            on = step_threshold(folder, parameters, "on", level, stretch(level))
            off = step_threshold(folder, parameters, "off", level, stretch(level), name="model_step_off")
            lines.append(f"{1e9 * level:9.3f}  {100 * on:7.3f}  {100 * off:7.3f}  {stretch(level):5.2f}")
        except FAILURES as error:
            failed += 1
            lines.append(f"{1e9 * level:9.3f}  failed: {error}")
    return lines, failed


def dac_record(parameters, folder):
    currents = dac_transfer(folder, parameters)
    figures = linearity(currents)
    lsb = (currents[-1] - currents[0]) / 63
    lines = ["# code  current_pa  inl_lsb"]
    for code, current in enumerate(currents):
        lines.append(f"{code:6d}  {1e12 * current:10.4f}  {(current - currents[0] - code * lsb) / lsb:+8.4f}")
    lines += [
        f"# lsb_pa = {1e12 * lsb:.4f}",
        f"# code40_na = {1e9 * currents[40]:.5f}",
        *(f"# {name} = {value:.4f}" for name, value in figures.items()),
    ]
    return lines, 0


def staircase_record(parameters, folder):
    weights = [parameters.get(f"BIT{bit}", 25e-12 * 2 ** bit) for bit in range(6)]
    lines = ["# base  base_na  on_code  off_code  sequencer_on_pct  step_on_pct  on_error_pct"
             "  sequencer_off_pct  step_off_pct  off_error_pct"]
    failed = 0
    for base in BASES:
        level = parameters.get("DAC_ZERO", 0.0) + sum(weight for bit, weight in enumerate(weights) if base >> bit & 1)
        try:
            codes = run_sequencer(folder, parameters, base)
            if not codes["on_found"] or not codes["off_found"]:
                raise ModelError(f"no trip found (ON code {codes['on_code']}, OFF code {codes['off_code']})")
            sequencer_on, sequencer_off = on_threshold(codes["on_code"], base), off_threshold(codes["off_code"], base)
            step_on = step_threshold(folder, parameters, "on", level, stretch(level))
            step_off = step_threshold(folder, parameters, "off", level, stretch(level), name="model_step_off")
            lines.append(f"{base:6d}  {1e9 * level:7.4f}  {codes['on_code']:7d}  {codes['off_code']:8d}"
                         f"  {100 * sequencer_on:16.3f}  {100 * step_on:11.3f}  {100 * abs(sequencer_on - step_on):12.3f}"
                         f"  {100 * sequencer_off:17.3f}  {100 * step_off:12.3f}  {100 * abs(sequencer_off - step_off):13.3f}")
        except FAILURES as error:
            failed += 1
            lines.append(f"{base:6d}  {1e9 * level:7.4f}  failed: {error}")
    return lines, failed


RECORDS = {"thresholds": threshold_record, "dac": dac_record, "staircase": staircase_record}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(description="long records of the fitted channel model")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("parameters", help="model_parameters.txt of a model or sequence bench run")
    parser.add_argument("output", help="text file for the record")
    options = parser.parse_args(arguments)

    parameters = read_parameters(options.parameters)
    with tempfile.TemporaryDirectory(prefix="gulpix_record_") as folder:
        lines, failed = RECORDS[options.record](parameters, folder)
    header = [f"# {options.record} of the model, parameters from {options.parameters}"]
    if failed:
        header.append(f"# {failed} points failed")
    with open(options.output, "w") as handle:
        handle.write("\n".join(header + lines) + "\n")
    print("\n".join(header + lines))
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except FAILURES as error:
        print(f"records.py: {error}", file=sys.stderr)
        sys.exit(1)
