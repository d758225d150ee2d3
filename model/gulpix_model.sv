// ============================================================================
// gulpix_model.sv   real-number model of the gulpix event channel
// ============================================================================

`timescale 1ns / 1ps

module gulpix_model #(
    // integration
    parameter real STEP_NS        = 20.0,

    // photoreceptor, VPR = VPR_REF + PR_SLOPE ln(I / I_REF)
    parameter real I_REF          = 1e-9,
    parameter real I_DARK         = 1e-14,
    parameter real VPR_REF        = 1.40,
    parameter real PR_SLOPE       = 0.034,
    parameter real PR_FREQ        = 65e3,     // natural frequency at I_REF, Hz
    parameter real PR_FREQ_EXP    = 0.5,
    parameter real PR_DAMPING     = 0.65,     // damping factor at I_REF
    parameter real PR_DAMPING_EXP = -0.5,
    parameter real PR_ZERO_TAU    = -140e-9,  // negative for the Miller zero in the right half-plane

    // follower, VSF = VSF_REF + SF_GAIN (VPR - VPR_REF)
    parameter real VSF_REF        = 0.60,
    parameter real SF_GAIN        = 0.76,
    parameter real SF_TAU         = 1e-6,

    // differencer
    parameter real DIFF_GAIN      = -20.0,
    parameter real DIFF_TAU       = 8e-6,
    parameter real RESET_LEVEL    = 1.0,
    parameter real RESET_OFFSET   = -9e-3,
    parameter real RESET_TAU      = 2.2e-6,
    parameter real RESET_COUPLING = 0.75,     // share of a VSF change that reaches FG in reset

    // comparators, trip points from the reset level
    parameter real ON_TRIP        = -95e-3,
    parameter real OFF_TRIP       = 115e-3,

    // reset loop
    parameter real RESET_WIDTH    = 22e-6,
    parameter real RELEASE_DELAY  = 1e-6,

    // test DAC, current of each bit and of code 0 on PD
    parameter real BIT0           = 25e-12,
    parameter real BIT1           = 50e-12,
    parameter real BIT2           = 100e-12,
    parameter real BIT3           = 200e-12,
    parameter real BIT4           = 400e-12,
    parameter real BIT5           = 800e-12,
    parameter real DAC_ZERO       = 0.0
) (
    input  real        light,    // photocurrent from light, A
    input  logic       test,     // DAC onto PD
    input  logic [5:0] code,     // DAC code, bit 0 the LSB
    input  logic       reset,    // RESET pin, active high
    output logic       on,       // one pulse per event, as long as the reset
    output logic       off,
    output real        vpr, vsf, vdiff,   // probes, volts
    output real        current            // photocurrent on PD, A
);

    localparam real DT = STEP_NS * 1e-9;
    localparam real PI = 3.14159265358979;

    // ------------------------------------------------------------------------
    // Photocurrent
    // ------------------------------------------------------------------------

    function automatic real dac_current(input logic enable, input logic [5:0] bits);
        real sum;
        sum = 0.0;
        if (enable === 1'b1) begin
            sum = DAC_ZERO;
            if (bits[0] === 1'b1) sum += BIT0;
            if (bits[1] === 1'b1) sum += BIT1;
            if (bits[2] === 1'b1) sum += BIT2;
            if (bits[3] === 1'b1) sum += BIT3;
            if (bits[4] === 1'b1) sum += BIT4;
            if (bits[5] === 1'b1) sum += BIT5;
        end
        return sum;
    endfunction

    function automatic real photocurrent();
        real total;
        total = light + dac_current(test, code);
        return (total > 0.0 ? total : 0.0) + I_DARK;
    endfunction

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    real log_light;      // photoreceptor output in e-folds of I_REF
    real log_rate;
    real vsf_stored;     // VSF that the last release stored
    real fg_error;       // FG above the reset level while the switch is closed
    real now;
    real forced_rise, forced_end, event_end, release_at;
    logic forced, resetting, started;

    // The channel starts as after a short RESET at time zero, so it never
    // fires before it has stored a level. The analog state is settled to the
    // inputs at the first step, once the testbench has set them.
    initial begin
        on          = 1'b0;
        off         = 1'b0;
        forced      = 1'b0;
        forced_rise = 0.0;
        forced_end  = RESET_WIDTH;
        event_end   = -1.0;
        release_at  = RESET_WIDTH;
        resetting   = 1'b1;
        started     = 1'b0;
        current     = I_DARK;
        vpr         = VPR_REF;
        vsf         = VSF_REF;
        vdiff       = RESET_LEVEL;
    end

    // ------------------------------------------------------------------------
    // Forced reset
    // ------------------------------------------------------------------------
    // A RESET of any length holds the switch closed for one reset width from
    // its rising edge, because only the timer clears the forced-reset latch.
    // A longer one releases the switch RELEASE_DELAY after it falls.

    always @(posedge reset) begin
        forced      = 1'b1;
        forced_rise = $realtime * 1e-9;
    end

    always @(negedge reset)
        if (forced) begin
            forced     = 1'b0;
            forced_end = $realtime * 1e-9 + RELEASE_DELAY;
            if (forced_end < forced_rise + RESET_WIDTH)
                forced_end = forced_rise + RESET_WIDTH;
        end

    // ------------------------------------------------------------------------
    // Time steps
    // ------------------------------------------------------------------------

    always begin : steps
        real omega, damping, target, alpha, substep, vsf_before;
        integer count;

        #(STEP_NS);
        now     = $realtime * 1e-9;
        current = photocurrent();
        if (!started) begin
            started    = 1'b1;
            log_light  = $ln(current / I_REF);
            log_rate   = 0.0;
            vsf        = VSF_REF + SF_GAIN * PR_SLOPE * log_light;
            vsf_stored = vsf;
            fg_error   = 0.0;
        end

        // photoreceptor, second order, rate and damping at the present current
        omega   = 2.0 * PI * PR_FREQ * $pow(current / I_REF, PR_FREQ_EXP);
        damping = PR_DAMPING * $pow(current / I_REF, PR_DAMPING_EXP);
        count   = $rtoi(omega * DT / 0.05) + 1;
        substep = DT / count;
        target  = $ln(current / I_REF);
        repeat (count) begin
            log_rate  += substep * omega * (omega * (target - log_light) - 2.0 * damping * log_rate);
            log_light += substep * log_rate;
        end
        vpr = VPR_REF + PR_SLOPE * (log_light + PR_ZERO_TAU * log_rate);

        // follower
        vsf_before = vsf;
        alpha = 1.0 - $exp(-DT / SF_TAU);
        vsf += alpha * (VSF_REF + SF_GAIN * (vpr - VPR_REF) - vsf);

        // reset state
        if (forced)
            release_at = now + 1.0;
        else
            release_at = forced_end > event_end + RELEASE_DELAY ? forced_end : event_end + RELEASE_DELAY;
        if (now >= event_end) begin
            on  = 1'b0;
            off = 1'b0;
        end

        // differencer
        if (now < release_at) begin
            resetting = 1'b1;
            alpha     = 1.0 - $exp(-DT / RESET_TAU);
            fg_error += RESET_COUPLING * (vsf - vsf_before) - alpha * fg_error;
            vdiff     = RESET_LEVEL + fg_error;
            vsf_stored = vsf - fg_error;
        end else begin
            resetting = 1'b0;
            fg_error  = 0.0;
            alpha     = 1.0 - $exp(-DT / DIFF_TAU);
            vdiff    += alpha * (RESET_LEVEL + RESET_OFFSET + DIFF_GAIN * (vsf - vsf_stored) - vdiff);

            // comparators
            if (vdiff < RESET_LEVEL + ON_TRIP) begin
                on        = 1'b1;
                event_end = now + RESET_WIDTH;
            end else if (vdiff > RESET_LEVEL + OFF_TRIP) begin
                off       = 1'b1;
                event_end = now + RESET_WIDTH;
            end
        end
    end

endmodule
