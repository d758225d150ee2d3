// ============================================================================
// gulpix_seq_reset_tb.sv   unknown-output test of gulpix_seq after reset
// ============================================================================

`timescale 1ns / 1ps

module gulpix_seq_reset_tb;

    localparam real CLOCK_NS   = 100.0;
    localparam int  RUN_CYCLES = 20000;
    localparam int  SEED       = 1;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic [5:0] base_code = 'x;
    logic       on_event = 1'bx;
    logic       off_event = 1'bx;

    // ------------------------------------------------------------------------
    // Product and short timing, on the same inputs
    // ------------------------------------------------------------------------
    // The short instance runs through every state many times within the run.

    logic [22:0] outputs [2];

    for (genvar index = 0; index < 2; index++) begin : seq
        logic       test, channel_reset, on_found, off_found, done;
        logic [5:0] code, on_code, off_code;

        if (index == 0) begin : product
            gulpix_seq dut (
                .clk (clk), .rst_n (rst_n), .start (start), .base_code (base_code),
                .on_event (on_event), .off_event (off_event),
                .test (test), .code (code), .channel_reset (channel_reset),
                .on_code (on_code), .off_code (off_code),
                .on_found (on_found), .off_found (off_found), .done (done)
            );
        end else begin : short
            gulpix_seq #(.RESET_CYCLES(5), .SETTLE_CYCLES(4), .DWELL_CYCLES(3), .LEAD_CYCLES(2)) dut (
                .clk (clk), .rst_n (rst_n), .start (start), .base_code (base_code),
                .on_event (on_event), .off_event (off_event),
                .test (test), .code (code), .channel_reset (channel_reset),
                .on_code (on_code), .off_code (off_code),
                .on_found (on_found), .off_found (off_found), .done (done)
            );
        end

        assign outputs[index] = {test, code, channel_reset, on_code, off_code, on_found, off_found, done};
    end

    // ------------------------------------------------------------------------
    // Unknown bits
    // ------------------------------------------------------------------------

    logic [22:0] unknown [2];
    int          samples = 0;
    int          searches = 0;

    always @(posedge seq[1].done)
        searches++;

    // Each word is copied before its bits are tested, because Icarus 13 reads
    // every bit of outputs[index][bit_index] as unknown.
    logic [22:0] word;

    task automatic sample();
        for (int index = 0; index < 2; index++) begin
            word = outputs[index];
            for (int bit_index = 0; bit_index < 23; bit_index++)
                if ($isunknown(word[bit_index]))
                    unknown[index][bit_index] = 1'b1;
        end
        samples++;
    endtask

    function automatic string instance_name(input int index);
        if (index == 0) return "product";
        return "short";
    endfunction

    function automatic string bit_name(input int bit_index);
        if (bit_index == 22) return "test";
        if (bit_index >= 16) return $sformatf("code[%0d]", bit_index - 16);
        if (bit_index == 15) return "channel_reset";
        if (bit_index >= 9)  return $sformatf("on_code[%0d]", bit_index - 9);
        if (bit_index >= 3)  return $sformatf("off_code[%0d]", bit_index - 3);
        if (bit_index == 2)  return "on_found";
        if (bit_index == 1)  return "off_found";
        return "done";
    endfunction

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    int seed, count;

    initial begin
        seed = SEED;

        unknown[0] = '0;
        unknown[1] = '0;

        // reset with every other input unknown, the clock first unknown too
        #(CLOCK_NS);
        rst_n = 1'b0;
        #1;
        sample();
        #(2 * CLOCK_NS);
        for (int cycle = 0; cycle < 5; cycle++) begin
            clk = 1'b0;
            #(CLOCK_NS / 2);
            clk = 1'b1;
            #1;
            sample();
            #(CLOCK_NS / 2 - 1);
        end

        // release with random inputs, then a run of random starts and events
        clk = 1'b0;
        start     = 1'($urandom(seed));
        base_code = 6'($urandom);
        on_event  = 1'($urandom);
        off_event = 1'($urandom);
        #(CLOCK_NS / 4);
        rst_n = 1'b1;
        #(CLOCK_NS / 4);

        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            clk = 1'b1;
            #(CLOCK_NS / 4);
            sample();
            start     = ($urandom % 50) == 0;
            base_code = 6'($urandom);
            #(CLOCK_NS / 4);
            clk = 1'b0;
            #(CLOCK_NS / 4);
            if (($urandom % 7) == 0) on_event  = ~on_event;
            if (($urandom % 7) == 0) off_event = ~off_event;
            sample();
            #(CLOCK_NS / 4);
        end

        count = 0;
        for (int index = 0; index < 2; index++)
            for (int bit_index = 0; bit_index < 23; bit_index++)
                if (unknown[index][bit_index]) begin
                    count++;
                    $display("unknown output of the %s instance: %s", instance_name(index), bit_name(bit_index));
                end
        $display("samples = %0d", samples);
        $display("searches = %0d", searches);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
