#!/usr/bin/env python3
# ============================================================================
# dac_linearity.py   endpoint INL, DNL and smallest step of the DAC
# ============================================================================

import math
import os
import sys

CODES = 64


def linearity(currents):
    values = [float(value) for value in currents]
    if len(values) != CODES:
        raise ValueError(f"expected {CODES} currents, got {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a current is not a finite number")

    lsb = (values[-1] - values[0]) / (CODES - 1)
    if not lsb > 0:
        raise ValueError("the current does not rise from code 0 to code 63")

    steps = [(upper - lower) / lsb for lower, upper in zip(values, values[1:])]
    errors = [(value - values[0] - code * lsb) / lsb for code, value in enumerate(values)]
    return {
        "inl_lsb": max(abs(error) for error in errors),
        "min_step_lsb": min(steps),
        "dnl_lsb": max(abs(step - 1) for step in steps),
    }


def read_currents(path):
    currents = []
    with open(path) as file:
        for number, line in enumerate(file, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected a code and a current")
            try:
                code, current = float(fields[0]), float(fields[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
            if code != len(currents):
                raise ValueError(f"{path}:{number}: code {fields[0]} out of order")
            currents.append(current)
    return currents


def main(arguments):
    if len(arguments) > 1:
        path = arguments[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "dac_currents.txt")
    else:
        print("usage: dac_linearity.py [FILE], or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    try:
        figures = linearity(read_currents(path))
    except (OSError, ValueError) as error:
        print(f"dac_linearity: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
