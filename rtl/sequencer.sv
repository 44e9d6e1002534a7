`timescale 1ns/1ps

module sequencer (
    input  logic clk,
    input  logic en,
    input  logic pump,
    input  logic timeout,
    output logic bias_en,
    output logic clken,
    output logic ready
);

    localparam int SETTLE_CYCLES = 32;
    localparam int PUMP_HIGH_PERIODS = 8;

    logic       en_meta;
    logic       en_sync;
    logic [4:0] count;
    logic       clken_q;
    logic       pump_low_meta;
    logic       pump_low_sync;
    logic [2:0] pump_periods;
    logic       pump_high;
    logic       pump_long;
    logic       ready_clear_n;
    logic       ready_q;

    // reset-release synchroniser
    // The first clock edge after EN rises can break the recovery time of the clear. Only en_meta,
    // pump_low_meta and pump_periods may change on it, because every other flip-flop waits for en_sync.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // bias settling count, restarted while the bias is off
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            count   <= '0;
            clken_q <= 1'b0;
        end else if (!en_sync) begin
            count   <= '0;
            clken_q <= 1'b0;
        end else if (!clken_q) begin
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

    // periods of unbroken pump
    // While READY is high the clock runs only with PUMP high, so a falling PUMP is never sampled.
    // PUMP low therefore clears this count directly. Its release is asynchronous to the clock and
    // can cost one count, which the margin of the limit over a regulation burst covers.
    assign pump_high = en && pump;

    always_ff @(posedge clk or negedge pump_high) begin
        if (!pump_high)
            pump_periods <= '0;
        else if (pump_periods != 3'(PUMP_HIGH_PERIODS - 1))
            pump_periods <= pump_periods + 3'd1;
    end

    assign pump_long = pump_periods == 3'(PUMP_HIGH_PERIODS - 1);

    // ready is a power-good: it drops when the pump runs longer than any regulation burst
    // The count needs the clock, so the pump timer clears ready_q without it. The timer lets go within
    // a few nanoseconds of PUMP falling, while pump_low_sync takes two clock edges to follow, so with
    // the clock running ready_q is low at its input when the clear lifts.
    assign ready_clear_n = en && !timeout;

    always_ff @(posedge clk or negedge ready_clear_n) begin
        if (!ready_clear_n)
            ready_q <= 1'b0;
        else if (!clken || pump_long)
            ready_q <= 1'b0;
        else if (pump_low_sync)
            ready_q <= 1'b1;
    end

    // each output is held low unless the stage before it agrees
    assign bias_en = en_sync;
    assign clken   = clken_q && en_sync;
    assign ready   = ready_q && clken;

endmodule
