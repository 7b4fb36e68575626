`timescale 1ns / 1ps

// Phase generator of the modulator. A sample is four clk4x cycles, and each
// phase edge falls on one of the eight clk4x edges, so every output is one
// rising-edge flag combined with one falling-edge flag and never glitches.
// While reset is asserted both memory phases are high and the steering and
// latch phases are low. The release is synchronised to clk4x, and the first
// rising edge that sees it starts a sample (e0).
module clock_gen (
    input  logic clk4x,
    input  logic rst_n,
    output logic p1m,
    output logic p2m,
    output logic p1s,
    output logic p2s,
    output logic latch
);

    // reset release
    logic [1:0] release_sync;
    logic       running;

    always_ff @(posedge clk4x or negedge rst_n)
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};

    assign running = release_sync[1];

    // cycle count and rising-edge flags
    logic [1:0] cycle;
    logic [1:0] next_cycle;
    logic       hold;
    logic       rise_first;
    logic       rise_second;
    logic       rise_latch;

    assign next_cycle = cycle + 2'd1;

    always_ff @(posedge clk4x or negedge rst_n)
        if (!rst_n) begin
            cycle       <= 2'd3;
            hold        <= 1'b1;
            rise_first  <= 1'b0;
            rise_second <= 1'b0;
            rise_latch  <= 1'b0;
        end else if (running) begin
            cycle       <= next_cycle;
            hold        <= 1'b0;
            rise_first  <= !next_cycle[1];
            rise_second <= next_cycle[1];
            rise_latch  <= next_cycle == 2'd2;
        end

    // falling-edge flags
    logic fall_first;
    logic fall_middle;
    logic fall_last;

    always_ff @(negedge clk4x or negedge rst_n)
        if (!rst_n) begin
            fall_first  <= 1'b0;
            fall_middle <= 1'b0;
            fall_last   <= 1'b0;
        end else begin
            fall_first  <= !hold && !cycle[1];
            fall_middle <= !hold && cycle == 2'd1;
            fall_last   <= !hold && cycle == 2'd3;
        end

    // phases
    // Each term changes on one clock edge only. The hold flag falls at e0
    // while the other factor of its term is low, so p1m and p2m stay clean.
    assign p1m   = (rise_first & fall_first) | hold;
    assign p2m   = (rise_second & !fall_first) | hold;
    assign p1s   = rise_first | fall_middle;
    assign p2s   = rise_second | fall_last;
    assign latch = rise_latch & fall_middle;

endmodule
