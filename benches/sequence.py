#!/usr/bin/env python3
# ============================================================================
# sequence.py   sequencer threshold search on the fitted model
# ============================================================================

import os
import sys

from benches.model import PARAMETERS, environment
from benches.threshold import SearchError
from model.fit import FitError, figures, fit, write_parameters
from model.icarus import ModelError, run_sequencer, step_threshold
from scripts.thresholds import CodeError, off_threshold, on_threshold

BASE = 40


def main():
    folder, header, netlist = environment()
    parameters, levels = fit(folder, header, netlist)
    write_parameters(os.path.join(folder, PARAMETERS), parameters)

    codes = run_sequencer(folder, parameters, BASE, light=0.0)
    if not codes["on_found"] or not codes["off_found"]:
        raise ModelError(f"the sequencer found no ON or no OFF trip (ON code {codes['on_code']}, OFF code {codes['off_code']})")
    if codes["on_events"] != 1 or codes["off_events"] != 1:
        raise ModelError(f"the search gave {codes['on_events']} ON and {codes['off_events']} OFF events, expected one each")
    sequencer_on = on_threshold(codes["on_code"], BASE)
    sequencer_off = off_threshold(codes["off_code"], BASE)
    model_on = step_threshold(folder, parameters, "on")
    model_off = step_threshold(folder, parameters, "off", name="model_step_off")

    for line in figures(parameters, levels):
        print(line)
    print(f"on_code = {codes['on_code']}")
    print(f"off_code = {codes['off_code']}")
    print(f"sequencer_on_pct = {100 * sequencer_on:.3f}")
    print(f"sequencer_off_pct = {100 * sequencer_off:.3f}")
    print(f"model_on_pct = {100 * model_on:.3f}")
    print(f"model_off_pct = {100 * model_off:.3f}")
    print(f"off_error_pct = {100 * abs(sequencer_off - model_off):.3f}")
    print(f"on_error_pct = {100 * abs(sequencer_on - model_on):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, ModelError, SearchError, CodeError) as error:
        print(f"sequence.py: {error}", file=sys.stderr)
        sys.exit(1)
