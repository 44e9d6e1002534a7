`timescale 1ns/1ps

// simulation wrapper for d_cosim, not synthesised
module sequencer_cosim (
    input  logic clk,
    input  logic en,
    input  logic pump,
    input  logic timeout,
    output logic bias_en,
    output logic clken,
    output logic ready
);

    // In silicon a low EN holds every flip-flop cleared. Icarus acts only on edges, and d_cosim
    // starts its inputs at 0 without one, so a low EN at time zero would leave the state unknown.
    // EN is therefore seen high for the first picosecond, which gives the clear its edge.
    logic started = 1'b0;
    initial #0.001 started = 1'b1;

    sequencer core (
        .clk     (clk),
        .en      (en || !started),
        .pump    (pump),
        .timeout (timeout),
        .bias_en (bias_en),
        .clken   (clken),
        .ready   (ready)
    );

endmodule
