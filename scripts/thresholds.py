#!/usr/bin/env python3
# ============================================================================
# thresholds.py   datasheet thresholds from the sequencer's codes
# ============================================================================
"""Turns the ON and OFF codes that gulpix_seq records into contrast thresholds.

The ON code is the first code above the base that tripped, so the threshold
lies within the LSB below it, and the OFF code the first below the base, so
the threshold lies within the LSB above it. Taking the middle of that LSB
bounds the error to half an LSB of the base current.
"""

import argparse
import sys

CODES = range(64)


class CodeError(ValueError):
    pass


def read_code(text, name):
    """A DAC code of 0 to 63 from a string or a number; anything else is an error."""
    try:
        number = float(text)
    except (TypeError, ValueError):
        raise CodeError(f"{name} code {text!r} is not a number") from None
    if number != number or number in (float("inf"), float("-inf")) or number != int(number) or int(number) not in CODES:
        raise CodeError(f"{name} code {text!r} is not a whole code from 0 to 63")
    return int(number)


def on_threshold(on_code, base):
    """ON contrast as a fraction: (on_code - 0.5) / base - 1."""
    on_code, base = read_code(on_code, "ON"), read_code(base, "base")
    if base == 0:
        raise CodeError("a base code of 0 gives no photocurrent to compare with")
    if on_code <= base:
        raise CodeError(f"ON code {on_code} is not above the base {base}")
    return (on_code - 0.5) / base - 1


def off_threshold(off_code, base):
    """OFF contrast as a fraction: (off_code + 0.5) / base - 1."""
    off_code, base = read_code(off_code, "OFF"), read_code(base, "base")
    if base == 0:
        raise CodeError("a base code of 0 gives no photocurrent to compare with")
    if off_code >= base:
        raise CodeError(f"OFF code {off_code} is not below the base {base}")
    return (off_code + 0.5) / base - 1


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(description="contrast thresholds from sequencer codes")
    parser.add_argument("--base", required=True, help="base code, 40 for 1 nA")
    parser.add_argument("--on", dest="on_code", help="ON code that the sequencer recorded")
    parser.add_argument("--off", dest="off_code", help="OFF code that the sequencer recorded")
    options = parser.parse_args(arguments)
    if options.on_code is None and options.off_code is None:
        raise CodeError("give an ON code, an OFF code or both")
    if options.on_code is not None:
        print(f"on_pct = {100 * on_threshold(options.on_code, options.base):.3f}")
    if options.off_code is not None:
        print(f"off_pct = {100 * off_threshold(options.off_code, options.base):.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except CodeError as error:
        print(f"thresholds.py: {error}", file=sys.stderr)
        sys.exit(1)
