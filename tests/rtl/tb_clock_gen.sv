`timescale 1ns / 1ps

// Self-checking testbench of clock_gen against the slot table
module tb_clock_gen;

    localparam real period = 1000.0 / 26.68;
    localparam int  samples = 40;

    logic clk4x = 1'b0;
    logic rst_n = 1'b0;
    logic p1m, p2m, p1s, p2s, latch, shift;

    clock_gen dut (
        .clk4x(clk4x),
        .rst_n(rst_n),
        .p1m(p1m),
        .p2m(p2m),
        .p1s(p1s),
        .p2s(p2s),
        .latch(latch),
        .shift(shift)
    );

    always #(period / 2.0) clk4x = !clk4x;

    int errors = 0;
    int unknowns = 0;

    // +verbose lists each failure ahead of the two totals
    bit verbose;
    initial verbose = $test$plusargs("verbose");

    // slot table
    // Bits are p1m p2m p1s p2s latch shift for the slot that starts at edge eN.
    function automatic logic [5:0] expected_slot(int slot);
        case (slot)
            0: return 6'b101000;
            1: return 6'b101000;
            2: return 6'b101000;
            3: return 6'b101010;
            4: return 6'b010110;
            5: return 6'b010100;
            6: return 6'b010101;
            7: return 6'b010100;
            default: return 6'bxxxxxx;
        endcase
    endfunction

    localparam logic [5:0] reset_state = 6'b110000;

    // unknowns at every edge after the release
    logic released = 1'b0;

    always @(posedge clk4x or negedge clk4x)
        if (released && (^{p1m, p2m, p1s, p2s, latch, shift} === 1'bx)) begin
            unknowns++;
            if (verbose) $display("%t unknown output %b", $realtime, {p1m, p2m, p1s, p2s, latch, shift});
        end

    // outputs that move away from a clock edge
    realtime last_edge = 0.0;
    always @(posedge clk4x or negedge clk4x) last_edge = $realtime;

    always @(p1m or p2m or p1s or p2s or latch or shift)
        if (released && $realtime - last_edge > 2.0) begin
            errors++;
            if (verbose) $display("%t output moved %0.2f ns after a clock edge", $realtime, $realtime - last_edge);
        end

    // Compares the slots from the first e0 on. The first e0 is the third
    // rising clk4x edge after the release, and until then the outputs must
    // hold the reset state.
    task automatic run_after_release(int sample_count);
        int rising = 0;
        released = 1'b1;
        while (rising < 3) begin
            #0.1;
            if ({p1m, p2m, p1s, p2s, latch, shift} !== reset_state) begin
                errors++;
                if (verbose) $display("%t before e0: %b, expected reset state", $realtime, {p1m, p2m, p1s, p2s, latch, shift});
            end
            @(clk4x);
            if (clk4x) rising++;
        end
        for (int sample = 0; sample < sample_count; sample++)
            for (int slot = 0; slot < 8; slot++) begin
                logic [5:0] want;
                want = expected_slot(slot);
                #(period / 4.0);
                if ({p1m, p2m, p1s, p2s, latch, shift} !== want) begin
                    errors++;
                    if (verbose) $display("%t sample %0d slot %0d: %b, expected %b", $realtime, sample, slot,
                             {p1m, p2m, p1s, p2s, latch, shift}, want);
                end
                @(clk4x);
            end
    endtask

    initial begin
        // power-up reset, released between edges
        #(3.3 * period);
        if ({p1m, p2m, p1s, p2s, latch, shift} !== reset_state) begin
            errors++;
            if (verbose) $display("%t in reset: %b", $realtime, {p1m, p2m, p1s, p2s, latch, shift});
        end
        @(negedge clk4x) #(period / 5.0) rst_n = 1'b1;
        run_after_release(samples);

        // reset in the middle of a sample, then a release just before a rising edge
        #(period / 3.0);
        released = 1'b0;
        rst_n = 1'b0;
        #1;
        if ({p1m, p2m, p1s, p2s, latch, shift} !== reset_state) begin
            errors++;
            if (verbose) $display("%t asynchronous reset: %b", $realtime, {p1m, p2m, p1s, p2s, latch, shift});
        end
        repeat (5) @(posedge clk4x);
        @(negedge clk4x) #(period / 2.0 - 0.2) rst_n = 1'b1;
        run_after_release(samples);

        $display("errors = %0d", errors);
        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
