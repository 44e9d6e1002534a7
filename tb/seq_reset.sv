`timescale 1ns/1ps

module seq_reset;

    localparam real PERIOD_NS = 20.0;
    localparam int STATE_BITS = 15;
    localparam int RANDOM_STATES = 300;
    localparam int SEED = 7301;

    // the shortest time-out the pump timer is sized for, so that the twelve-period pump run meets it too
    localparam real TIMEOUT_NS = 200.0;

    logic clk = 1'b0;
    logic en = 1'b1;
    logic pump = 1'b1;
    logic clk_enabled;
    logic gate_open;
    logic seq_clock;
    logic bias_en;
    logic clken;
    logic ready;
    logic timeout = 1'b0;
    int   timer_starts = 0;

    logic checking = 1'b0;
    int   states = 0;
    int   checks = 0;
    int   unknowns = 0;
    int   unknown_states = 0;
    int   unknowns_before;
    int   seed = SEED;

    always #(PERIOD_NS / 2) clk = !clk;

    // clock path of leira_logic: and with EN, then the latch gate woken by PUMP or a low READY
    assign clk_enabled = clk && en;

    always_latch begin
        if (!clk_enabled)
            gate_open = pump || !ready;
    end

    assign seq_clock = clk_enabled && gate_open;

    // pump timer of leira_logic: runs out while PUMP and BIAS_EN are high and is cleared at once by
    // PUMP low; with PUMP high and BIAS_EN low its power-down clamp empties it, so it is out at once
    task automatic expire(input int start);
        #(TIMEOUT_NS);
        if (start == timer_starts)
            timeout = 1'b1;
    endtask

    always @(pump or bias_en) begin
        timer_starts++;
        if (pump !== 1'b1)
            timeout = 1'b0;
        else if (bias_en === 1'b0)
            timeout = 1'b1;
        else if (bias_en === 1'b1 && !timeout)
            fork
                expire(timer_starts);
            join_none
    end

    sequencer dut (
        .clk     (seq_clock),
        .en      (en),
        .pump    (pump),
        .timeout (timeout),
        .bias_en (bias_en),
        .clken   (clken),
        .ready   (ready)
    );

    // unknown outputs, on every change and at every bench clock edge
    // The reduction catches x and z, and $isunknown is not used because Icarus gets it wrong on a
    // concatenation.
    task automatic check_outputs;
        if (checking) begin
            checks++;
            if ((^{bias_en, clken, ready}) === 1'bx) begin
                unknowns++;
                if (unknowns <= 10)
                    $display("# unknown output at %0t ns: bias_en %b clken %b ready %b", $time, bias_en, clken, ready);
            end
        end
    endtask

    always @(bias_en or clken or ready or clk)
        check_outputs();

    // registers and the clock gate's latch, in one vector
    task automatic load_state(input logic [STATE_BITS-1:0] state);
        {dut.en_meta, dut.en_sync, dut.count, dut.clken_q, dut.pump_low_meta, dut.pump_low_sync,
         dut.pump_periods, dut.ready_q, gate_open} = state;
    endtask

    function automatic logic [STATE_BITS-1:0] random_state(input bit with_unknowns);
        logic [STATE_BITS-1:0] state;
        for (int i = 0; i < STATE_BITS; i++) begin
            case ($unsigned($random(seed)) % (with_unknowns ? 3 : 2))
                0: state[i] = 1'b0;
                1: state[i] = 1'b1;
                default: state[i] = 1'bx;
            endcase
        end
        return state;
    endfunction

    // one start: state loaded with EN high, EN low for a while, then a wake-up, regulation
    // bursts, a long pump run and a second reset by a pulse shorter than a clock period
    task automatic run_from(input logic [STATE_BITS-1:0] state, input real phase_ns, input int low_cycles);
        unknowns_before = unknowns;
        @(negedge clk);
        #(phase_ns);
        en = 1'b1;
        pump = 1'b1;
        load_state(state);
        #1;

        en = 1'b0;
        #1 checking = 1'b1;
        #(low_cycles * PERIOD_NS + phase_ns);
        en = 1'b1;

        #(40 * PERIOD_NS);
        pump = 1'b0;
        #(8 * PERIOD_NS);
        repeat (3) begin
            pump = 1'b1;
            #(3 * PERIOD_NS + 7.0);
            pump = 1'b0;
            #(6 * PERIOD_NS);
        end
        pump = 1'b1;
        #(12 * PERIOD_NS);
        pump = 1'b0;
        #(6 * PERIOD_NS + phase_ns);

        en = 1'b0;
        #(0.4 * PERIOD_NS);
        en = 1'b1;
        #(4 * PERIOD_NS);

        checking = 1'b0;
        states++;
        if (unknowns != unknowns_before)
            unknown_states++;
    endtask

    initial begin
        run_from('0, 3.0, 2);
        run_from('1, 3.0, 2);
        run_from('x, 3.0, 2);
        for (int i = 0; i < RANDOM_STATES; i++)
            run_from(random_state(0), real'($unsigned($random(seed)) % 200) / 10.0, 1 + $unsigned($random(seed)) % 4);
        for (int i = 0; i < RANDOM_STATES; i++)
            run_from(random_state(1), real'($unsigned($random(seed)) % 200) / 10.0, 1 + $unsigned($random(seed)) % 4);

        if (checks == 0)
            $fatal(1, "no output was checked");
        $display("states = %0d", states);
        $display("checks = %0d", checks);
        $display("unknown_states = %0d", unknown_states);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
