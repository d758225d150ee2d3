#!/usr/bin/env python3
# ============================================================================
# model.py   model against transistors on the ON threshold
# ============================================================================

import concurrent.futures
import os
import sys
import threading

from benches.threshold import BRACKETS, GUESSES, RESOLUTION, Channel, SearchError, search
from model.fit import FitError, figures, fit, write_parameters
from model.icarus import ModelError, step_threshold

PARAMETERS = "model_parameters.txt"


def environment():
    try:
        return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise FitError(f"{missing.args[0]} is not set") from None


def main():
    folder, header, netlist = environment()
    stop = threading.Event()

    # The transistor search is the long part, so it runs beside the fit and
    # the model, one ngspice run at a time on each side.
    def transistor_search():
        channel = Channel(folder, header, netlist)

        def fires(contrast):
            if stop.is_set():
                raise SearchError("stopped after a failure of the fit")
            return channel.fires("on", contrast)

        return search(fires, GUESSES["on"], BRACKETS["on"], RESOLUTION)

    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        transistor = pool.submit(transistor_search)
        try:
            parameters, levels = fit(folder, header, netlist)
            write_parameters(os.path.join(folder, PARAMETERS), parameters)
            model_on = step_threshold(folder, parameters, "on")
        except BaseException:
            stop.set()
            raise
        transistor_on = transistor.result()

    for line in figures(parameters, levels):
        print(line)
    print(f"model_on_pct = {100 * model_on:.3f}")
    print(f"transistor_on_pct = {100 * transistor_on:.3f}")
    print(f"on_error_pct = {100 * abs(model_on - transistor_on):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, ModelError, SearchError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
