#!/usr/bin/env python3
# ============================================================================
# run.py   Icarus runs of the sequencer testbenches
# ============================================================================

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

RTL = "rtl/gulpix_seq.sv"
MODEL = "model/gulpix_model.sv"
LOGIC_BENCH = "tb/gulpix_seq_tb.sv"
RESET_BENCH = "tb/gulpix_seq_reset_tb.sv"

COMPILE_SECONDS = 120
RUN_SECONDS = 900


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def read_count(text, name):
    """The whole number N of the one line `name = N`; any other form is an error."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(.*)$")
    values = [match.group(1).strip() for match in map(pattern.match, text.splitlines()) if match]
    if not values:
        raise RunError(f"no '{name} = N' line in the simulation output")
    if len(values) > 1:
        raise RunError(f"{len(values)} '{name}' lines in the simulation output")
    if not re.fullmatch(r"\d+", values[0]):
        raise RunError(f"'{name} = {values[0]}' is not a whole number")
    return int(values[0])


def parse_logic(text):
    """Failure count of the logic testbench, which must match its FAIL lines."""
    failures = read_count(text, "failures")
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if listed != failures:
        raise RunError(f"the testbench counts {failures} failures but lists {listed}")
    searches = sum(1 for line in text.splitlines() if " search from " in line)
    if failures == 0 and searches == 0:
        raise RunError("the testbench finished no search")
    return failures


def parse_reset(text):
    """Unknown output bits of the reset test, after a run that finished searches."""
    unknown = read_count(text, "unknown_outputs")
    if read_count(text, "samples") == 0:
        raise RunError("the reset test took no samples")
    if read_count(text, "searches") == 0:
        raise RunError("the short sequencer of the reset test finished no search")
    listed = sum(1 for line in text.splitlines() if line.startswith("unknown output "))
    if listed != unknown:
        raise RunError(f"the reset test counts {unknown} unknown bits but lists {listed}")
    return unknown


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def run_tool(command, seconds, what):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError:
        raise RunError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"{what} timed out after {seconds} s") from None
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise RunError(f"{what} exited with status {result.returncode}")
    return result.stdout


def simulate(sources, top, work, extra=()):
    for source in sources:
        if not os.path.isfile(os.path.join(ROOT, source)):
            raise RunError(f"{source} is missing")
    image = os.path.join(work, top + ".vvp")
    run_tool(["iverilog", "-g2012", "-s", top, *extra, "-o", image, *sources], COMPILE_SECONDS,
             f"compiling {top}")
    output = run_tool(["vvp", "-n", image], RUN_SECONDS, f"simulating {top}")
    with open(os.path.join(work, top + ".log"), "w") as log:
        log.write(output)
    return output


def main(arguments):
    parser = argparse.ArgumentParser(description="sequencer testbenches in Icarus")
    parser.add_argument("--rtl", default=RTL, help="sequencer source, for a patched copy")
    parser.add_argument("--work", help="folder for the compiled images and logs")
    options = parser.parse_args(arguments)

    work = options.work or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(work, exist_ok=True)

    logic_text = simulate([options.rtl, MODEL, LOGIC_BENCH], "gulpix_seq_tb", work)
    failures = parse_logic(logic_text)
    for line in logic_text.splitlines():
        if line.startswith(("FAIL ", "nominal ", "quiet ")):
            print(line, file=sys.stderr)

    reset_text = simulate([options.rtl, RESET_BENCH], "gulpix_seq_reset_tb", work)
    unknown = parse_reset(reset_text)
    for line in reset_text.splitlines():
        if line.startswith("unknown output "):
            print(line, file=sys.stderr)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RunError as error:
        print(f"run.py: {error}", file=sys.stderr)
        sys.exit(1)
