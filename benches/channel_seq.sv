// ============================================================================
// channel_seq.sv   gulpix_seq as run by the channel bench
// ============================================================================

`timescale 1ns / 1ps

module channel_seq #(
    parameter int    START_NS = 900_000,
    parameter string RECORD   = "sequencer.txt"
) (
    input  logic [1:0] events,
    output logic [9:0] drive
);

    // ------------------------------------------------------------------------
    // Clock, reset and start
    // ------------------------------------------------------------------------
    // The 10 MHz clock runs here, so the deck needs no clock source. d_cosim
    // brings Icarus up to every analog time point, and the clock edges add no
    // analog time points.

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;

    always #50 clk = ~clk;

    initial #200 rst_n = 1'b1;

    initial begin
        #(START_NS);
        @(posedge clk) start <= 1'b1;
        @(posedge clk) start <= 1'b0;
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    logic       test, channel_reset, on_found, off_found, done;
    logic [5:0] code, on_code, off_code;

    gulpix_seq sequencer (
        .clk           (clk),
        .rst_n         (rst_n),
        .start         (start),
        .base_code     (6'd40),
        .on_event      (events[1]),
        .off_event     (events[0]),
        .test          (test),
        .code          (code),
        .channel_reset (channel_reset),
        .on_code       (on_code),
        .off_code      (off_code),
        .on_found      (on_found),
        .off_found     (off_found),
        .done          (done)
    );

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    // The flops are unknown until the first clock edge resets them, so the
    // outputs are held low until rst_n rises to keep an unknown level off the
    // bridges. mark toggles at every change and the outputs follow 20 ns
    // later, which gives the analog solver a breakpoint just ahead of each
    // edge. ivlng gives the first bit of a SPICE vector the MSB.

    logic [8:0] outputs;
    logic [8:0] late = '0;
    logic       mark = 1'b0;

    assign outputs = rst_n ? {test, code, channel_reset, done} : '0;

    always @(outputs) begin
        mark = ~mark;
        late <= #20 outputs;
    end

    assign drive = {mark, late};

    // ------------------------------------------------------------------------
    // Record
    // ------------------------------------------------------------------------
    // One line at every change of an output, in ns. The file is flushed each
    // time because ngspice may unload the simulation without closing it.

    int record;

    initial begin
        record = $fopen(RECORD, "w");
        $fdisplay(record, "time_ns test code channel_reset on_code off_code on_found off_found done");
        $fflush(record);
    end

    always @(test, code, channel_reset, on_code, off_code, on_found, off_found, done) begin
        $fdisplay(record, "%0d %0d %0d %0d %0d %0d %0d %0d %0d", $time, test, code, channel_reset,
                  on_code, off_code, on_found, off_found, done);
        $fflush(record);
    end

endmodule
