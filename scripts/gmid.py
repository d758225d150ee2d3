#!/usr/bin/env python3
# ============================================================================
# gmid.py   gm/ID sizing tables for the hv MOS devices
# ============================================================================

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time

import numpy

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

DEVICES       = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
LENGTHS       = (0.5, 1, 2, 5, 10)               # um
WIDTH         = 1.0                              # um
RUNS          = ((27, LENGTHS), (0, (1,)), (70, (1,)))
TARGETS       = (25, 20, 15, 10, 5)              # gm/ID, 1/V
DRAIN_VOLTAGE = 0.6                              # V
SWEEP_STOP    = 1.8                              # V
SWEEP_STEP    = 0.002                            # V
CURRENT_FLOOR = 1e-13                            # A, lower currents are mostly leakage

# In the charge-based EKV model the pinch-off voltage equals the source
# voltage (2q + ln q = 0) at IC = 0.608, which is taken as VT.
THRESHOLD_IC = 0.608

REPOSITORY = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class GmidError(Exception):
    pass


# ----------------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------------

def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + 273.15) / CHARGE


def check_sweep(gate_voltage, current):
    """Gate voltage and drain current as float arrays, or GmidError if they are not a usable sweep."""
    try:
        gate_voltage = numpy.asarray(gate_voltage, dtype=float)
        current = numpy.asarray(current, dtype=float)
    except (TypeError, ValueError):
        raise GmidError("sweep is not numeric") from None
    if gate_voltage.ndim != 1 or gate_voltage.shape != current.shape:
        raise GmidError("gate voltage and current differ in shape")
    if gate_voltage.size < 5:
        raise GmidError(f"sweep has {gate_voltage.size} points, needs 5 or more")
    if not (numpy.all(numpy.isfinite(gate_voltage)) and numpy.all(numpy.isfinite(current))):
        raise GmidError("sweep holds a value that is not finite")
    if numpy.any(numpy.diff(gate_voltage) <= 0):
        raise GmidError("gate voltage must rise")
    if numpy.any(current <= 0):
        raise GmidError("drain current must be positive over the sweep")
    return gate_voltage, current


def gm_over_id(gate_voltage, current):
    gate_voltage, current = check_sweep(gate_voltage, current)
    return numpy.gradient(numpy.log(current), gate_voltage)


def falling_crossing(values, start, level):
    """First index i >= start with values[i] <= level < values[i-1], or None."""
    below = numpy.nonzero(values[start:] <= level)[0]
    if below.size == 0 or below[0] == 0:
        return None
    return start + int(below[0])


def interpolate(values, index, level, *columns):
    """Columns at the point where values cross level between index-1 and index."""
    fraction = (values[index - 1] - level) / (values[index - 1] - values[index])
    return [column[index - 1] + fraction * (column[index] - column[index - 1]) for column in columns]


def characterize(gate_voltage, current, temperature, length, width=WIDTH):
    """Slope factor, specific current, VT and gm/ID table of one swept device.

    n is taken from the weak-inversion peak of gm/ID, 1/(n UT). I_spec is
    found where gm/ID has fallen to half that peak, which in the charge-based
    EKV model, gm/ID = 2 / (n UT (1 + sqrt(1 + 4 IC))), is exactly IC = 2.
    """
    gate_voltage, current = check_sweep(gate_voltage, current)
    ratio = gm_over_id(gate_voltage, current)
    thermal = thermal_voltage(temperature)

    # weak inversion
    valid = current > CURRENT_FLOOR
    if not numpy.any(valid):
        raise GmidError(f"current never rises above {CURRENT_FLOOR:.0e} A")
    peak = int(numpy.argmax(numpy.where(valid, ratio, -numpy.inf)))
    if ratio[peak] * thermal >= 1:
        raise GmidError(f"gm/ID peak {ratio[peak]:.1f}/V is above 1/UT, not a MOS sweep")
    if ratio[peak] <= 0:
        raise GmidError("gm/ID is never positive")
    slope = 1 / (ratio[peak] * thermal)

    # specific current
    half = falling_crossing(ratio, peak, ratio[peak] / 2)
    if half is None:
        raise GmidError("gm/ID never falls to half its peak, sweep ends in weak inversion")
    (log_half,) = interpolate(ratio, half, ratio[peak] / 2, numpy.log(current))
    specific = math.exp(log_half) / 2

    # threshold
    level = math.log(THRESHOLD_IC * specific)
    above = numpy.nonzero(numpy.log(current) >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise GmidError("threshold lies outside the sweep")
    (threshold,) = interpolate(-numpy.log(current), int(above[0]), -level, gate_voltage)

    # sizing points
    rows = []
    for target in TARGETS:
        index = falling_crossing(ratio, peak, target)
        if index is None:
            rows.append({"gm_id": target, "vgs": None, "id_per_w": None, "ic": None})
            continue
        voltage, log_current = interpolate(ratio, index, target, gate_voltage, numpy.log(current))
        drain = math.exp(log_current)
        rows.append({"gm_id": target, "vgs": voltage, "id_per_w": drain / width, "ic": drain / specific})

    return {
        "slope": slope,
        "peak": float(ratio[peak]),
        "specific": specific,
        "square": specific * length / width,
        "threshold": threshold,
        "rows": rows,
        "ratio": ratio,
        "current": current,
    }


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def source_name(device, index):
    return f"vd{device[0]}{index}"


def write_deck(folder, temperature, lengths, pdk_root):
    models = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerMOShv.lib")
    lines = [
        f"* gm/ID sweep of the hv MOS devices at {temperature} C",
        f".lib {models} mos_tt",
        ".option reltol=1e-4 abstol=1e-15 gmin=1e-15",
        f".temp {temperature}",
        "",
        "* gate bias",
        "vgn  gn  0  0",
        "vgp  gp  0  0",
    ]
    for device, model in DEVICES.items():
        lines += ["", f"* {device}, source and bulk at ground"]
        sign = "" if device == "nmos" else "-"
        for index, length in enumerate(lengths):
            drain = f"d{device[0]}{index}"
            lines.append(f"{source_name(device, index):6} {drain:4} 0  {sign}{DRAIN_VOLTAGE}")
            lines.append(f"x{device[0]}{index:<4} {drain:4} g{device[0]} 0 0  {model}  w={WIDTH:g}u l={length:g}u")
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    for device in DEVICES:
        sign = "" if device == "nmos" else "-"
        currents = " ".join(f"i({source_name(device, index)})" for index in range(len(lengths)))
        lines.append(f"dc vg{device[0]} 0 {sign}{SWEEP_STOP} {sign}{SWEEP_STEP}")
        lines.append(f"wrdata {device}_{temperature}.txt {currents}")
    lines += [".endc", ".end"]

    path = os.path.join(folder, f"gmid_{temperature}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def write_startup(folder, pdk_root):
    osdi = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    if not os.path.isdir(osdi):
        raise GmidError(f"{osdi}: no such folder, set PDK_ROOT")
    names = sorted(name for name in os.listdir(osdi) if name.endswith(".osdi"))
    if "psp103.osdi" not in names:
        raise GmidError(f"{osdi}: psp103.osdi is missing")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {os.path.join(osdi, name)}" for name in names]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_ngspice(folder, deck):
    program = shutil.which("ngspice")
    if program is None:
        raise GmidError("ngspice is not on PATH")
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder, PDK="ihp-sg13g2")
    log = deck[:-3] + ".log"
    with open(log, "w") as handle:
        result = subprocess.run([program, "-b", os.path.basename(deck)], cwd=folder, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT, timeout=600)
    if result.returncode != 0:
        with open(log) as handle:
            tail = "".join(handle.readlines()[-10:])
        raise GmidError(f"ngspice exited with {result.returncode} on {os.path.basename(deck)}:\n{tail}")


def read_sweep(path, names):
    """Sweep column and one current column per name from an ngspice wrdata file."""
    if not os.path.isfile(path):
        raise GmidError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise GmidError(f"{path}: empty")
    header = [name.lower() for name in lines[0]]
    if header != ["v-sweep"] + [name.lower() for name in names]:
        raise GmidError(f"{path}: header {' '.join(lines[0])} does not match the deck")
    try:
        table = numpy.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise GmidError(f"{path}: a value is not a number") from None
    points = int(round(SWEEP_STOP / SWEEP_STEP)) + 1
    if table.shape != (points, len(names) + 1):
        raise GmidError(f"{path}: {table.shape} values, expected ({points}, {len(names) + 1})")
    if not numpy.all(numpy.isfinite(table)):
        raise GmidError(f"{path}: a value is not finite")
    return table[:, 0], table[:, 1:]


def simulate(folder, pdk_root):
    """Results keyed by (device, temperature, length)."""
    write_startup(folder, pdk_root)
    results = {}
    for temperature, lengths in RUNS:
        for device in DEVICES:
            stale = os.path.join(folder, f"{device}_{temperature}.txt")
            if os.path.exists(stale):
                os.remove(stale)
        deck = write_deck(folder, temperature, lengths, pdk_root)
        run_ngspice(folder, deck)
        for device in DEVICES:
            names = [f"i({source_name(device, index)})" for index in range(len(lengths))]
            sweep, currents = read_sweep(os.path.join(folder, f"{device}_{temperature}.txt"), names)

            # ngspice counts current into the + node of a source, so nmos drain current reads negative
            gate_voltage = sweep if device == "nmos" else -sweep
            sign = -1 if device == "nmos" else 1
            for index, length in enumerate(lengths):
                try:
                    result = characterize(gate_voltage, sign * currents[:, index], temperature, length)
                except GmidError as error:
                    raise GmidError(f"{DEVICES[device]} L={length} um at {temperature} C: {error}") from None
                results[(device, temperature, length)] = result
    return results


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def table_rows(results):
    rows = []
    for (device, temperature, length), result in results.items():
        for row in result["rows"]:
            rows.append({"device": DEVICES[device], "temp_c": temperature, "l_um": length, **row,
                         "n": result["slope"], "ispec_square_a": result["square"], "vt_v": result["threshold"]})
    return rows


def print_tables(results):
    print(f"gm/ID sizing points, tt, W = {WIDTH:g} um, |VDS| = {DRAIN_VOLTAGE} V (VGS is VSG for pmos)")
    print()
    print(f"{'device':14} {'T/C':>4} {'L/um':>5} {'gm/ID':>6} {'VGS/V':>7} {'ID/W A/um':>10} {'IC':>8}")
    last = None
    for row in table_rows(results):
        key = (row["device"], row["temp_c"], row["l_um"])
        if last is not None and key != last:
            print()
        last = key
        if row["vgs"] is None:
            values = f"{'-':>7} {'-':>10} {'-':>8}"
        else:
            values = f"{row['vgs']:7.3f} {row['id_per_w']:10.3e} {row['ic']:8.3g}"
        print(f"{row['device']:14} {row['temp_c']:4d} {row['l_um']:5g} {row['gm_id']:6d} {values}")

    print()
    print("Weak-inversion figures (I_spec per square = I_spec L/W, VT where IC = 0.61)")
    print()
    print(f"{'device':14} {'T/C':>4} {'L/um':>5} {'gm/ID max':>10} {'n':>6} {'Ispec/sq nA':>12} {'VT/V':>7}")
    for (device, temperature, length), result in results.items():
        print(f"{DEVICES[device]:14} {temperature:4d} {length:5g} {result['peak']:10.2f} {result['slope']:6.3f} "
              f"{1e9 * result['square']:12.2f} {result['threshold']:7.3f}")


def write_csv(path, results):
    fields = ["device", "temp_c", "l_um", "gm_id", "vgs", "id_per_w", "ic", "n", "ispec_square_a", "vt_v"]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in table_rows(results):
            writer.writerow({key: ("" if value is None else f"{value:.5g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def load_pyplot():
    # Imported on demand so that the analysis and its tests need numpy alone.
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        raise GmidError(f"matplotlib is not installed for {sys.executable}") from None
    return pyplot


def plot(pyplot, path, results):
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    styles = {27: "-", 0: "--", 70: ":"}
    colors = {length: f"C{index}" for index, length in enumerate(LENGTHS)}
    for axis, device in zip(axes, DEVICES):
        for (name, temperature, length), result in results.items():
            if name != device:
                continue
            shown = result["current"] > CURRENT_FLOOR
            label = f"L {length:g} um" if temperature == 27 else f"L {length:g} um, {temperature} C"
            axis.semilogx(result["current"][shown] / WIDTH, result["ratio"][shown], styles[temperature],
                          color=colors[length], linewidth=1, label=label)
        axis.set_title(f"{DEVICES[device]}, tt, W {WIDTH:g} um, |VDS| {DRAIN_VOLTAGE} V", fontsize=9)
        axis.set_xlabel("ID/W (A/um)")
        axis.grid(True, which="major", linewidth=0.4)
        axis.set_xlim(CURRENT_FLOOR, 1e-4)
        axis.set_ylim(0, 35)
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[0].legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(prog="gmid.py", description="gm/ID sizing tables of sg13_hv_nmos and sg13_hv_pmos")
    parser.add_argument("--csv", metavar="PATH", help="also write the table as CSV")
    parser.add_argument("--plot", metavar="PATH", default=os.path.join(REPOSITORY, "doc", "gmid_hv.png"),
                        help="figure path (default doc/gmid_hv.png)")
    parser.add_argument("--run-dir", metavar="DIR", help="keep decks and logs in DIR (default a temporary folder)")
    options = parser.parse_args(arguments)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise GmidError("PDK_ROOT is not set")
    pyplot = load_pyplot()
    start = time.monotonic()

    if options.run_dir:
        folder = os.path.abspath(options.run_dir)
        if os.path.commonpath([folder, REPOSITORY]) == REPOSITORY:
            raise GmidError("the run folder must lie outside the repository")
        os.makedirs(folder, exist_ok=True)
        results = simulate(folder, pdk_root)
    else:
        with tempfile.TemporaryDirectory(prefix="gmid_") as folder:
            results = simulate(folder, pdk_root)

    print_tables(results)
    if options.csv:
        write_csv(options.csv, results)
    plot(pyplot, options.plot, results)
    print()
    print(f"{len(RUNS)} ngspice runs, {time.monotonic() - start:.1f} s in all")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (GmidError, OSError, subprocess.TimeoutExpired) as error:
        print(f"gmid.py: {error}", file=sys.stderr)
        sys.exit(1)
