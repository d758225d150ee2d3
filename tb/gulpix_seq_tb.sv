// ============================================================================
// gulpix_seq_tb.sv   self-checking sequencer testbench on the channel model
// ============================================================================

`timescale 1ns / 1ps

`ifndef NOMINAL_MODEL
`define NOMINAL_MODEL
`endif

// ----------------------------------------------------------------------------
// One sequencer driving one channel model, with its checks
// ----------------------------------------------------------------------------

module seq_channel #(
    parameter string NAME  = "channel",
    parameter bit    QUIET = 1'b0,
    parameter real   CLOCK_NS = 100.0
) (
    input logic clk
);

    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [5:0] base_code = 6'd40;
    logic       inject_on = 1'b0;
    logic       inject_off = 1'b0;

    logic       test, channel_reset, on_found, off_found, done;
    logic [5:0] code, on_code, off_code;
    logic       model_on, model_off;
    real        vpr, vsf, vdiff;

    wire on_event  = model_on | inject_on;
    wire off_event = model_off | inject_off;

    gulpix_seq dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .start         (start),
        .base_code     (base_code),
        .on_event      (on_event),
        .off_event     (off_event),
        .test          (test),
        .code          (code),
        .channel_reset (channel_reset),
        .on_code       (on_code),
        .off_code      (off_code),
        .on_found      (on_found),
        .off_found     (off_found),
        .done          (done)
    );

    // Channel model
    // The quiet channel gets trip points that no code from a base of 40 can
    // reach, so the search must run to code 63 and to code 0. The nominal
    // channel keeps the model's defaults unless a test defines NOMINAL_MODEL.
    if (QUIET) begin : quiet
        gulpix_model #(.ON_TRIP(-100.0), .OFF_TRIP(100.0)) model (
            .light (0.0), .test (test), .code (code), .reset (channel_reset),
            .on (model_on), .off (model_off), .vpr (vpr), .vsf (vsf), .vdiff (vdiff)
        );
    end else begin : nominal
        gulpix_model #(`NOMINAL_MODEL) model (
            .light (0.0), .test (test), .code (code), .reset (channel_reset),
            .on (model_on), .off (model_off), .vpr (vpr), .vsf (vsf), .vdiff (vdiff)
        );
    end

    // ------------------------------------------------------------------------
    // Events
    // ------------------------------------------------------------------------
    // The first event after the first step of a search is the one that the
    // sequencer must record, with the code applied when it arrived.

    localparam int NO_EVENT   = 0;
    localparam int SETTLE_END = 1;
    localparam int DWELL_END  = 2;

    int       failures = 0;
    bit       armed_on = 1'b0, armed_off = 1'b0;
    int       on_fire_code = -1, off_fire_code = -1;
    realtime  on_fire_time, off_fire_time;

    always @(posedge on_event)
        if (armed_on && on_fire_code < 0) begin
            on_fire_code = code;
            on_fire_time = $realtime;
        end

    always @(posedge off_event)
        if (armed_off && off_fire_code < 0) begin
            off_fire_code = code;
            off_fire_time = $realtime;
        end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check(input bit condition, input string rule);
        if (!condition) begin
            failures++;
            $display("FAIL %s at %.1f us: %s", NAME, $realtime / 1e3, rule);
        end
    endtask

    task automatic check_product_timing();
        check(dut.RESET_CYCLES * CLOCK_NS >= 100e3, "channel_reset is held at least 100 us");
        check(dut.SETTLE_CYCLES * CLOCK_NS >= 100e3, "SETTLE lasts at least 100 us");
        check(dut.DWELL_CYCLES * CLOCK_NS >= 100e3, "DWELL lasts at least 100 us");
        check(dut.LEAD_CYCLES >= 1 && dut.LEAD_CYCLES < dut.DWELL_CYCLES, "LEAD lies within one DWELL");
    endtask

    // Follows channel_reset from its first cycle high, checks the code
    // before and after the return, and gives the number of cycles.
    task automatic follow_reset(input int code_before, input int code_after, input int return_cycle,
                                input bit test_after, output int cycles);
        cycles = 1;
        forever begin
            @(negedge clk);
            if (!channel_reset || cycles > dut.RESET_CYCLES + dut.LEAD_CYCLES + 2)
                break;
            cycles++;
            if (cycles <= return_cycle) begin
                check(code == code_before, $sformatf("code holds %0d until the return, reads %0d", code_before, code));
                check(test, "test stays high before the return");
            end else begin
                check(code == code_after, $sformatf("code is %0d after the return, reads %0d", code_after, code));
                check(test == test_after, "test after the return");
            end
        end
    endtask

    // Follows SETTLE and the steps from the release until channel_reset rises
    // again, and gives the last code and the cycles since its step.
    task automatic follow_steps(input int base, input int direction, input int inject,
                                output int last, output int since, output int steps);
        int cycles;
        bit injected;
        last     = base;
        since    = 1;
        steps    = 0;
        cycles   = 1;
        injected = 1'b0;
        forever begin
            // An event is raised a quarter cycle before the first or the
            // second step, so its edge leaves the synchroniser after the step.
            if (!injected && ((inject == SETTLE_END && cycles == dut.SETTLE_CYCLES) ||
                              (inject == DWELL_END && steps == 1 && since == dut.DWELL_CYCLES))) begin
                injected = 1'b1;
                fork
                    begin
                        #(CLOCK_NS / 4);
                        if (direction > 0) inject_on = 1'b1; else inject_off = 1'b1;
                        #1000;
                        inject_on  = 1'b0;
                        inject_off = 1'b0;
                    end
                join_none
            end

            @(negedge clk);
            if (channel_reset)
                break;
            cycles++;
            since++;
            check(test, "test stays high while stepping");
            if (code != last) begin
                check(code == last + direction,
                      $sformatf("code steps by one LSB, %0d to %0d", last, code));
                check(since == (steps == 0 ? dut.SETTLE_CYCLES + 1 : dut.DWELL_CYCLES + 1),
                      $sformatf("step to %0d after %0d cycles", code, since - 1));
                if (steps == 0) begin
                    armed_on  = direction > 0;
                    armed_off = direction < 0;
                end
                steps++;
                last  = code;
                since = 1;
            end
            if (cycles > dut.SETTLE_CYCLES + 70 * dut.DWELL_CYCLES) begin
                check(1'b0, "channel_reset rises again within 63 dwells");
                break;
            end
        end
    endtask

    // One whole search from start to done, checked against the rules and
    // against the codes at which the model fired.
    task automatic search(input int base, input int inject);
        int cycles, last, since, steps, trip_on, trip_off;
        bit fired_on, fired_off;

        on_fire_code  = -1;
        off_fire_code = -1;
        armed_on      = 1'b0;
        armed_off     = 1'b0;

        // start
        @(negedge clk);
        base_code = 6'(base);
        start     = 1'b1;
        @(negedge clk);
        start = 1'b0;
        check(test && code == base && channel_reset,
              "start raises test and channel_reset with the base code applied");
        check(!done && !on_found && !off_found, "start clears done and both found flags");

        // reset with the base applied
        follow_reset(base, base, dut.RESET_CYCLES + dut.LEAD_CYCLES + 10, 1'b1, cycles);
        check(cycles == dut.RESET_CYCLES, $sformatf("first reset lasts %0d cycles, not %0d", cycles, dut.RESET_CYCLES));
        check(code == base, "channel_reset falls with the base code applied");

        // SETTLE, steps up
        follow_steps(base, 1, inject, last, since, steps);
        armed_on = 1'b0;
        fired_on = on_fire_code >= 0;
        trip_on  = fired_on ? on_fire_code : 63;
        if (fired_on) begin
            check($realtime - on_fire_time <= 4 * CLOCK_NS, "channel_reset rises within four cycles of ON");
        end else if (base == 63) begin
            check(steps == 0 && since == dut.SETTLE_CYCLES, "a base of 63 ends the up search as SETTLE ends");
        end else begin
            check(last == 63 && since == dut.DWELL_CYCLES, "the up search ends one DWELL after code 63");
        end
        check(on_code == trip_on, $sformatf("on_code %0d, expected %0d", on_code, trip_on));
        check(on_found == fired_on, "on_found tells whether ON fired");

        // reset ahead of the return to the base
        follow_reset(last, base, dut.LEAD_CYCLES, 1'b1, cycles);
        check(cycles == dut.LEAD_CYCLES + dut.RESET_CYCLES,
              $sformatf("return reset lasts %0d cycles, not %0d", cycles, dut.LEAD_CYCLES + dut.RESET_CYCLES));
        check(code == base, "channel_reset falls with the base code applied after the return");

        // SETTLE, steps down
        follow_steps(base, -1, inject, last, since, steps);
        armed_off = 1'b0;
        fired_off = off_fire_code >= 0;
        trip_off  = fired_off ? off_fire_code : 0;
        if (fired_off) begin
            check($realtime - off_fire_time <= 4 * CLOCK_NS, "channel_reset rises within four cycles of OFF");
        end else if (base == 0) begin
            check(steps == 0 && since == dut.SETTLE_CYCLES, "a base of 0 ends the down search as SETTLE ends");
        end else begin
            check(last == 0 && since == dut.DWELL_CYCLES, "the down search ends one DWELL after code 0");
        end
        check(off_code == trip_off, $sformatf("off_code %0d, expected %0d", off_code, trip_off));
        check(off_found == fired_off, "off_found tells whether OFF fired");

        // leave test mode under reset
        follow_reset(last, 0, dut.LEAD_CYCLES, 1'b0, cycles);
        check(cycles == dut.LEAD_CYCLES + dut.RESET_CYCLES,
              $sformatf("last reset lasts %0d cycles, not %0d", cycles, dut.LEAD_CYCLES + dut.RESET_CYCLES));
        check(done, "done rises as channel_reset falls");
        check(!test && code == 0, "normal mode with code 0 after the search");
        check(on_code == trip_on && off_code == trip_off && on_found == fired_on && off_found == fired_off,
              "results are kept at done");

        $display("%s search from %0d: on_code %0d (found %0b), off_code %0d (found %0b)",
                 NAME, base, on_code, on_found, off_code, off_found);

        repeat (10) begin
            @(negedge clk);
            check(done && !test && !channel_reset && code == 0, "sequencer rests after done");
        end
    endtask

    // rst_n falls at a time off the clock edges, part way through a search.
    task automatic abort(input int base, input int cycles);
        @(negedge clk);
        base_code = 6'(base);
        start     = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (cycles) @(negedge clk);

        #(CLOCK_NS / 5);
        rst_n = 1'b0;
        #1;
        check(!test && code == 0 && !channel_reset && !done, "rst_n clears test, code, channel_reset and done at once");
        check(on_code == 0 && off_code == 0 && !on_found && !off_found, "rst_n clears the results");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        repeat (50) begin
            @(negedge clk);
            check(!test && code == 0 && !channel_reset && !done, "sequencer stays idle after rst_n without a start");
        end
    endtask

endmodule

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------

module gulpix_seq_tb;

    localparam real CLOCK_NS = 100.0;

    logic clk = 1'b0;
    always #(CLOCK_NS / 2) clk = ~clk;

    seq_channel #(.NAME("nominal"), .QUIET(1'b0), .CLOCK_NS(CLOCK_NS)) nominal (.clk(clk));
    seq_channel #(.NAME("quiet"),   .QUIET(1'b1), .CLOCK_NS(CLOCK_NS)) quiet   (.clk(clk));

    // Time-out
    // A search that hangs prints no count, so the runner fails it.
    initial begin
        #50ms;
        $display("time-out at %.1f us", $realtime / 1e3);
        $fatal(1);
    end

    initial begin
        nominal.check_product_timing();
        #(3 * CLOCK_NS);
        nominal.rst_n = 1'b1;
        quiet.rst_n   = 1'b1;

        fork
            begin
                nominal.search(40, nominal.NO_EVENT);
                nominal.search(40, nominal.SETTLE_END);
                nominal.search(40, nominal.DWELL_END);
                nominal.abort(40, 2500);
                nominal.search(40, nominal.NO_EVENT);
            end
            begin
                quiet.search(40, quiet.NO_EVENT);
                quiet.search(63, quiet.NO_EVENT);
                quiet.search(0, quiet.NO_EVENT);
            end
        join

        $display("failures = %0d", nominal.failures + quiet.failures);
        $finish;
    end

endmodule
