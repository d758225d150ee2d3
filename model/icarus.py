#!/usr/bin/env python3
# ============================================================================
# icarus.py   runs the channel model and the sequencer in Icarus
# ============================================================================

import math
import os
import re
import subprocess

from benches.threshold import BRACKETS, EDGE, RELEASE, RESOLUTION, STEP, WINDOW, bisect
from model.fit import I_REF

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "gulpix_model.sv")
SEQUENCER = os.path.join(ROOT, "rtl", "gulpix_seq.sv")

STEP_NS = 20.0
CLOCK_NS = 100.0
SEQUENCE_CYCLES = 200000
EDGE_STEPS = 50


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

def model_instance(parameters, step_ns=STEP_NS):
    settings = [f"        .STEP_NS({step_ns!r})"]
    for name, value in parameters.items():
        if not re.fullmatch(r"[A-Z][A-Z0-9_]*", name) or not math.isfinite(value):
            raise ModelError(f"bad parameter {name} = {value}")
        settings.append(f"        .{name}({value:.12g})")
    return "gulpix_model #(\n" + ",\n".join(settings) + "\n    )"


def compile_bench(folder, name, text, sources):
    bench = os.path.join(folder, name + ".sv")
    with open(bench, "w") as handle:
        handle.write(text)
    binary = os.path.join(folder, name + ".vvp")
    done = subprocess.run(["iverilog", "-g2012", "-o", binary, *sources, bench], capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed on {name}.sv: {(done.stdout + done.stderr).strip()}")
    return binary


def run_bench(binary, *plusargs):
    done = subprocess.run(["vvp", "-n", binary, *plusargs], capture_output=True, text=True)
    text = done.stdout + done.stderr
    if done.returncode != 0 or "$finish called" not in text:
        raise ModelError(f"vvp failed on {os.path.basename(binary)}: {text.strip()[-400:]}")
    return text


def read_counts(text, names):
    """Integers printed as "name = value"; each must appear exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (-?\d+)$", text, re.M)
        if len(found) != 1:
            raise ModelError(f"{name} printed {len(found)} times, expected once")
        values[name] = int(found[0])
    return values


# ----------------------------------------------------------------------------
# Step thresholds
# ----------------------------------------------------------------------------

def step_bench(parameters, level=I_REF, stretch=1.0):
    """One trial of the threshold protocol: reset, release, one step of +contrast."""
    release, step, window, edge = (1e9 * stretch * value for value in (RELEASE, STEP, WINDOW, EDGE))
    return f"""`timescale 1ns / 1ps

module step_trial;

    real        light, contrast, start;
    logic       reset;
    wire        on, off;
    real        vpr, vsf, vdiff, current;
    integer     before_on = 0, before_off = 0, after_on = 0, after_off = 0;

    {model_instance(parameters)} dut (
        .light(light), .test(1'b0), .code(6'd0), .reset(reset), .on(on), .off(off),
        .vpr(vpr), .vsf(vsf), .vdiff(vdiff), .current(current)
    );

    always @(posedge on)
        if ($realtime < {step:.1f}) before_on++; else after_on++;
    always @(posedge off)
        if ($realtime < {step:.1f}) before_off++; else after_off++;

    initial begin
        if (!$value$plusargs("contrast=%f", contrast))
            $fatal(1, "no +contrast= given");
        light = {level:.6g};
        reset = 1'b1;
        #({release:.1f}) reset = 1'b0;
        #({step - release:.1f});

        // linear edge, as the transistor bench gives the light
        repeat ({EDGE_STEPS}) begin
            #({edge / EDGE_STEPS:.4f}) light = light + {level:.6g} * contrast / {EDGE_STEPS};
        end
        #({window - edge:.1f});
        $display("before_on = %0d", before_on);
        $display("before_off = %0d", before_off);
        $display("after_on = %0d", after_on);
        $display("after_off = %0d", after_off);
        $finish;
    end

endmodule
"""


class ModelChannel:
    """Trials of the model on one compiled bench, judged as the transistor trials are."""

    def __init__(self, folder, parameters, level=I_REF, stretch=1.0, name="model_step"):
        self.binary = compile_bench(folder, name, step_bench(parameters, level, stretch), [MODEL])
        self.trials = []

    def fires(self, polarity, contrast):
        counts = read_counts(run_bench(self.binary, f"+contrast={contrast:.6f}"),
                             ("before_on", "before_off", "after_on", "after_off"))
        if counts["before_on"] or counts["before_off"]:
            raise ModelError(f"an event fired before the step of {contrast:+.5f}")
        wrong = "off" if polarity == "on" else "on"
        if counts[f"after_{wrong}"]:
            raise ModelError(f"the step of {contrast:+.5f} fired a {wrong.upper()} event")
        fired = counts[f"after_{polarity}"] > 0
        self.trials.append((contrast, fired))
        return fired


def step_threshold(folder, parameters, polarity="on", level=I_REF, stretch=1.0, name="model_step"):
    """Threshold of the model for a step from `level`, by the bisection of the transistor bench."""
    channel = ModelChannel(folder, parameters, level, stretch, name)
    low, high = BRACKETS[polarity]
    return bisect(lambda contrast: channel.fires(polarity, contrast), low, high, RESOLUTION)


# ----------------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------------

def sequence_bench(parameters, base=40, light=0.0):
    return f"""`timescale 1ns / 1ps

module sequence_run;

    logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    wire        test, channel_reset, on_found, off_found, done;
    wire  [5:0] code, on_code, off_code;
    wire        on, off;
    real        light = {light:.6g};
    real        vpr, vsf, vdiff, current;
    integer     on_events = 0, off_events = 0, cycles = 0;

    gulpix_seq sequencer (
        .clk(clk), .rst_n(rst_n), .start(start), .base_code(6'd{base}),
        .on_event(on), .off_event(off), .test(test), .code(code),
        .channel_reset(channel_reset), .on_code(on_code), .off_code(off_code),
        .on_found(on_found), .off_found(off_found), .done(done)
    );

    {model_instance(parameters)} channel (
        .light(light), .test(test), .code(code), .reset(channel_reset), .on(on), .off(off),
        .vpr(vpr), .vsf(vsf), .vdiff(vdiff), .current(current)
    );

    always #({CLOCK_NS / 2:.1f}) clk = ~clk;
    always @(posedge on) on_events++;
    always @(posedge off) off_events++;

    initial begin
        repeat (5) @(posedge clk);
        rst_n <= 1'b1;
        repeat (5) @(posedge clk);
        start <= 1'b1;
        @(posedge clk);
        start <= 1'b0;
        while (!done && cycles < {SEQUENCE_CYCLES}) begin
            @(posedge clk);
            cycles++;
        end
        $display("done = %0d", done);
        $display("cycles = %0d", cycles);
        $display("on_code = %0d", on_code);
        $display("off_code = %0d", off_code);
        $display("on_found = %0d", on_found);
        $display("off_found = %0d", off_found);
        $display("on_events = %0d", on_events);
        $display("off_events = %0d", off_events);
        $finish;
    end

endmodule
"""


def run_sequencer(folder, parameters, base=40, light=0.0, name="sequence_run"):
    """ON and OFF codes of gulpix_seq on the model; a search that never ends is an error."""
    binary = compile_bench(folder, name, sequence_bench(parameters, base, light), [MODEL, SEQUENCER])
    counts = read_counts(run_bench(binary), ("done", "cycles", "on_code", "off_code", "on_found",
                                             "off_found", "on_events", "off_events"))
    if counts["done"] != 1:
        raise ModelError(f"the sequencer was not done after {counts['cycles']} cycles")
    return counts


# ----------------------------------------------------------------------------
# DAC transfer
# ----------------------------------------------------------------------------

def transfer_bench(parameters):
    return f"""`timescale 1ns / 1ps

module transfer_run;

    logic [5:0] code = 6'd0;
    wire        on, off;
    real        vpr, vsf, vdiff, current;

    {model_instance(parameters)} channel (
        .light(0.0), .test(1'b1), .code(code), .reset(1'b1), .on(on), .off(off),
        .vpr(vpr), .vsf(vsf), .vdiff(vdiff), .current(current)
    );

    initial begin
        for (int value = 0; value < 64; value++) begin
            code = value[5:0];
            #({2 * STEP_NS:.1f});
            $display("current %0d %.9e", value, current);
        end
        $finish;
    end

endmodule
"""


def dac_transfer(folder, parameters):
    """Photocurrent of the model in test mode at each of the 64 codes, without light."""
    binary = compile_bench(folder, "transfer_run", transfer_bench(parameters), [MODEL])
    found = re.findall(r"^current (\d+) (\S+)$", run_bench(binary), re.M)
    if [int(code) for code, _ in found] != list(range(64)):
        raise ModelError("the transfer run did not print all 64 codes in order")
    return [float(value) for _, value in found]
