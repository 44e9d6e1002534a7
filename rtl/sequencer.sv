`timescale 1ns/1ps

module sequencer (
    input  logic clk,
    input  logic en,
    input  logic pump,
    output logic bias_en,
    output logic clken,
    output logic ready
);

    localparam int SETTLE_CYCLES = 32;

    logic       en_meta;
    logic       en_sync;
    logic [4:0] count;
    logic       clken_q;
    logic       pump_low_meta;
    logic       pump_low_sync;
    logic       ready_q;

    // reset-release synchroniser
    // The first clock edge after EN rises can break the recovery time of the clear. Only en_meta
    // and pump_low_meta may change on it, because every other flip-flop waits for en_sync.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // bias settling count
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            count   <= '0;
            clken_q <= 1'b0;
        end else if (en_sync && !clken_q) begin
            if (count == 5'(SETTLE_CYCLES - 1))
                clken_q <= 1'b1;
            else
                count <= count + 5'd1;
        end
    end

    // pump synchroniser, inverted so that the cleared state means pump not seen low
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            pump_low_meta <= 1'b0;
            pump_low_sync <= 1'b0;
        end else begin
            pump_low_meta <= !pump;
            pump_low_sync <= pump_low_meta;
        end
    end

    // ready holds by itself after the clock gate stops the clock
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            ready_q <= 1'b0;
        else if (clken_q && pump_low_sync)
            ready_q <= 1'b1;
    end

    assign bias_en = en_sync;
    assign clken   = clken_q;
    assign ready   = ready_q;

endmodule
