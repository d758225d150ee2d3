// ============================================================================
// gulpix_seq.sv   test-mode threshold search of the gulpix channel
// ============================================================================

`timescale 1ns / 1ps

module gulpix_seq #(
    // cycles of the 10 MHz clock
    parameter int RESET_CYCLES  = 1000,   // 100 us channel_reset hold
    parameter int SETTLE_CYCLES = 1000,   // 100 us from release to the first step
    parameter int DWELL_CYCLES  = 1000,   // 100 us a code
    parameter int LEAD_CYCLES   = 20      // 2 us of reset ahead of a code return
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [5:0] base_code,
    input  logic       on_event,
    input  logic       off_event,
    output logic       test,
    output logic [5:0] code,
    output logic       channel_reset,
    output logic [5:0] on_code,
    output logic [5:0] off_code,
    output logic       on_found,
    output logic       off_found,
    output logic       done
);

    // ------------------------------------------------------------------------
    // Event synchronisers
    // ------------------------------------------------------------------------

    logic [2:0] on_sync, off_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            on_sync  <= '0;
            off_sync <= '0;
        end else begin
            on_sync  <= {on_sync[1:0], on_event};
            off_sync <= {off_sync[1:0], off_event};
        end

    // An event counts on its rising edge, so a pulse that began during the
    // settling time is never taken for a trip at the first step.
    wire on_edge  = on_sync[1] & ~on_sync[2];
    wire off_edge = off_sync[1] & ~off_sync[2];

    // ------------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------------

    typedef enum logic [2:0] {
        IDLE,
        RESET_UP,
        SETTLE_UP,
        STEP_UP,
        RESET_DOWN,
        SETTLE_DOWN,
        STEP_DOWN,
        LEAVE
    } state_t;

    localparam int COUNT_BITS = $clog2(RESET_CYCLES + SETTLE_CYCLES + DWELL_CYCLES + 2);

    state_t               state;
    logic [COUNT_BITS-1:0] count;
    logic [5:0]           base;

    wire expired = (count == '0);

    // ------------------------------------------------------------------------
    // Code and window as the events see them
    // ------------------------------------------------------------------------
    // An edge leaves the synchroniser two cycles after its event arrived, so
    // it is judged against the code and the search window of that cycle.
    // Judged against the present code, an event in the last two cycles of
    // SETTLE would count as a trip at the first step, and one in the last two
    // cycles of a dwell would be recorded against the next code.

    logic [5:0] code_late, code_seen;
    logic       stepping_late, stepping_seen;

    wire stepping = (state == STEP_UP) || (state == STEP_DOWN);
    wire on_trip  = on_edge & stepping_seen;
    wire off_trip = off_edge & stepping_seen;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code_late     <= '0;
            code_seen     <= '0;
            stepping_late <= 1'b0;
            stepping_seen <= 1'b0;
        end else begin
            code_late     <= code;
            code_seen     <= code_late;
            stepping_late <= stepping;
            stepping_seen <= stepping_late;
        end

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------
    // channel_reset is raised LEAD_CYCLES before the code goes back to the
    // base, so the return step lands on a differencer already held in reset,
    // and it falls with the base still applied.

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state         <= IDLE;
            count         <= '0;
            base          <= '0;
            test          <= 1'b0;
            code          <= '0;
            channel_reset <= 1'b0;
            on_code       <= '0;
            off_code      <= '0;
            on_found      <= 1'b0;
            off_found     <= 1'b0;
            done          <= 1'b0;
        end else begin
            if (!expired)
                count <= count - 1'b1;

            case (state)
                IDLE:
                    if (start) begin
                        base          <= base_code;
                        test          <= 1'b1;
                        code          <= base_code;
                        channel_reset <= 1'b1;
                        on_code       <= '0;
                        off_code      <= '0;
                        on_found      <= 1'b0;
                        off_found     <= 1'b0;
                        done          <= 1'b0;
                        count         <= COUNT_BITS'(RESET_CYCLES - 1);
                        state         <= RESET_UP;
                    end

                RESET_UP:
                    if (expired) begin
                        channel_reset <= 1'b0;
                        count         <= COUNT_BITS'(SETTLE_CYCLES - 1);
                        state         <= SETTLE_UP;
                    end

                // a base at the end of the range has no step to take
                SETTLE_UP:
                    if (expired && code == 6'd63) begin
                        on_code       <= code;
                        channel_reset <= 1'b1;
                        count         <= COUNT_BITS'(LEAD_CYCLES + RESET_CYCLES - 1);
                        state         <= RESET_DOWN;
                    end else if (expired) begin
                        code  <= code + 1'b1;
                        count <= COUNT_BITS'(DWELL_CYCLES - 1);
                        state <= STEP_UP;
                    end

                STEP_UP:
                    if (on_trip || (expired && code == 6'd63)) begin
                        on_code       <= on_trip ? code_seen : code;
                        on_found      <= on_trip;
                        channel_reset <= 1'b1;
                        count         <= COUNT_BITS'(LEAD_CYCLES + RESET_CYCLES - 1);
                        state         <= RESET_DOWN;
                    end else if (expired) begin
                        code  <= code + 1'b1;
                        count <= COUNT_BITS'(DWELL_CYCLES - 1);
                    end

                RESET_DOWN: begin
                    if (count == COUNT_BITS'(RESET_CYCLES))
                        code <= base;
                    if (expired) begin
                        channel_reset <= 1'b0;
                        count         <= COUNT_BITS'(SETTLE_CYCLES - 1);
                        state         <= SETTLE_DOWN;
                    end
                end

                SETTLE_DOWN:
                    if (expired && code == 6'd0) begin
                        off_code      <= code;
                        channel_reset <= 1'b1;
                        count         <= COUNT_BITS'(LEAD_CYCLES + RESET_CYCLES - 1);
                        state         <= LEAVE;
                    end else if (expired) begin
                        code  <= code - 1'b1;
                        count <= COUNT_BITS'(DWELL_CYCLES - 1);
                        state <= STEP_DOWN;
                    end

                STEP_DOWN:
                    if (off_trip || (expired && code == 6'd0)) begin
                        off_code      <= off_trip ? code_seen : code;
                        off_found     <= off_trip;
                        channel_reset <= 1'b1;
                        count         <= COUNT_BITS'(LEAD_CYCLES + RESET_CYCLES - 1);
                        state         <= LEAVE;
                    end else if (expired) begin
                        code  <= code - 1'b1;
                        count <= COUNT_BITS'(DWELL_CYCLES - 1);
                    end

                // test and the code drop under reset, and the channel is
                // released in normal mode
                LEAVE: begin
                    if (count == COUNT_BITS'(RESET_CYCLES)) begin
                        test <= 1'b0;
                        code <= '0;
                    end
                    if (expired) begin
                        channel_reset <= 1'b0;
                        done          <= 1'b1;
                        state         <= IDLE;
                    end
                end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
