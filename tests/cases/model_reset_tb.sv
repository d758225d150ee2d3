// ============================================================================
// model_reset_tb.sv   light step around a forced reset of the model
// ============================================================================

`timescale 1ns / 1ps

module model_reset_tb #(
    parameter real RELEASE_DELAY = 1e-6,
    parameter real HOLD_NS       = 50000.0,   // RESET high time
    parameter real STEP_AFTER_NS = 0.0,       // light step after the RESET fall
    parameter real CONTRAST      = 0.3
) ();

    real  light = 1e-9;
    logic reset = 1'b0;
    wire  on, off;
    real  vpr, vsf, vdiff, current;
    integer on_events = 0, off_events = 0;

    gulpix_model #(
        .PR_DAMPING(2.0), .PR_ZERO_TAU(0.0), .RESET_WIDTH(20e-6), .RELEASE_DELAY(RELEASE_DELAY)
    ) dut (
        .light(light), .test(1'b0), .code(6'd0), .reset(reset), .on(on), .off(off),
        .vpr(vpr), .vsf(vsf), .vdiff(vdiff), .current(current)
    );

    always @(posedge on) on_events++;
    always @(posedge off) off_events++;

    initial begin
        #50000 reset = 1'b1;
        #(HOLD_NS) reset = 1'b0;
        #(STEP_AFTER_NS) light = 1e-9 * (1.0 + CONTRAST);
        #200000;
        $display("on_events = %0d", on_events);
        $display("off_events = %0d", off_events);
        $finish;
    end

endmodule
