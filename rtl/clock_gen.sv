`timescale 1ns / 1ps

// Phase generator of the modulator. A sample is four clk4x cycles, and each
// phase edge falls on one of the eight clk4x edges, so every output is one
// flag, or one rising-edge flag combined with one falling-edge flag, and never
// glitches. The memory and steering phases meet at e0 and e4 with one edge
// each; clock_drivers orders them at the switch gates. While reset is
// asserted both memory phases are high and the steering, latch and shift
// phases are low. The release is synchronised to clk4x, and the first rising
// edge that sees it starts a sample (e0).
module clock_gen (
    input  logic clk4x,
    input  logic rst_n,
    output logic p1m,
    output logic p2m,
    output logic p1s,
    output logic p2s,
    output logic latch,
    output logic shift
);

    // reset release
    logic [1:0] release_sync;
    logic       running;

    always_ff @(posedge clk4x or negedge rst_n)
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};

    assign running = release_sync[1];

    // cycle count and rising-edge flags
    // rise_first is set in reset, so p1m stays high through the first e0.
    logic [1:0] cycle;
    logic [1:0] next_cycle;
    logic       hold;
    logic       rise_first;
    logic       rise_second;
    logic       rise_shift;

    assign next_cycle = cycle + 2'd1;

    always_ff @(posedge clk4x or negedge rst_n)
        if (!rst_n) begin
            cycle       <= 2'd3;
            hold        <= 1'b1;
            rise_first  <= 1'b1;
            rise_second <= 1'b0;
            rise_shift  <= 1'b0;
        end else if (running) begin
            cycle       <= next_cycle;
            hold        <= 1'b0;
            rise_first  <= !next_cycle[1];
            rise_second <= next_cycle[1];
            rise_shift  <= next_cycle == 2'd3;
        end

    // falling-edge flags
    logic fall_middle;
    logic fall_last;

    always_ff @(negedge clk4x or negedge rst_n)
        if (!rst_n) begin
            fall_middle <= 1'b0;
            fall_last   <= 1'b0;
        end else begin
            fall_middle <= !hold && cycle == 2'd1;
            fall_last   <= !hold && cycle == 2'd3;
        end

    // phases
    // Each term changes on one clock edge only. At e0 the hold flag falls
    // while rise_first stays high and rise_second stays low, so p2m falls and
    // p1s rises cleanly and p1m does not move.
    assign p1m   = rise_first;
    assign p2m   = rise_second | hold;
    assign p1s   = rise_first & !hold;
    assign p2s   = rise_second;
    assign latch = fall_middle;
    assign shift = rise_shift & !fall_last;

endmodule
