`timescale 1ns/1ps

// power-ups with EN tied high, one lane of them
// Each lane reuses one copy of the model, because its analog loop never stops and a fresh copy for
// every start would run for the whole bench. Between starts EN is low for two periods, then the
// rail, flying capacitor, comparator and clock latches are set back to their power-up values.
module seq_lane #(
    parameter int LANE = 0,
    parameter int LANES = 1,
    parameter int STARTS = 1
) (
    output int  failures,
    output int  started,
    output real false_ready_periods,
    output real ready_latest_ns
);

    localparam real PERIOD_NS = 20.0;
    localparam real MARGIN_V = 0.020;
    localparam real START_NS = 1300.0;
    localparam int  STATE_BITS = 15;
    localparam int  PUMP_HIGH_PERIODS = 8;
    localparam int  SEED = 5113;

    // READY high with the rail low is tolerated up to the bound, and only if it came from the
    // starting state: high from power-up, or set by one of the first two sequencer clock edges
    // after the comparator's first decision, before a PUMP sample taken after that can reach
    // ready_q. The decision is allowed one clock period, against the model's 10 ns or so.
    localparam real BOUND_NS = (PUMP_HIGH_PERIODS + 1) * PERIOD_NS;
    localparam real DECISION_NS = PERIOD_NS;
    localparam int  STATE_EDGES = 2;

    logic clk = 1'b0;
    logic en = 1'b0;
    real  vout;
    logic pump;
    logic bias_en;
    logic clken;
    logic ready;

    int   index;
    logic [STATE_BITS-1:0] state;
    real  power_up_ns;
    int   seed;
    int   sequencer_edges;
    logic ready_from_state;
    logic ready_good;
    logic ready_dropped;

    leira_model dut (
        .clk     (clk),
        .en      (en),
        .hyst    (2'b01),
        .vout    (vout),
        .pump    (pump),
        .bias_en (bias_en),
        .clken   (clken),
        .ready   (ready)
    );

    // clock as in the converter bench, rising edges at 10 ns + k 20 ns
    initial begin
        #(PERIOD_NS / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    // named starts, then random ones drawn in turn from one seeded sequence, because neighbouring
    // seeds give nearly equal first draws
    // bit order: en_meta en_sync count clken_q pump_low_meta pump_low_sync pump_periods ready_q latch
    function automatic logic [STATE_BITS-1:0] start_state(input int number);
        int start_seed;
        logic [STATE_BITS-1:0] draw;
        start_seed = SEED;
        for (int i = 0; i <= number; i++)
            draw = $random(start_seed);
        case (number)
            0: return '0;                         // all clear
            1: return '1;                         // all set
            2: return 15'b11_11111_1_11_000_1_0;  // done
            3: return 15'b10_00000_0_00_000_1_0;  // READY with the bias off
            4: return 15'b10_11111_0_11_000_0_1;  // count full with the bias off
            5: return 15'b01_11111_1_11_000_1_0;  // done but en_meta low
            6: return 15'b11_11111_0_11_000_0_1;  // count full, stale PUMP low
            7: return 15'b11_11111_1_11_000_0_1;  // CLKEN, stale PUMP low
            default: return draw;
        endcase
    endfunction

    always @(posedge dut.u_sequencer.clk)
        if (en === 1'b1 && $realtime > power_up_ns + DECISION_NS)
            sequencer_edges++;

    // where each READY came from
    always @(ready) begin
        if (en === 1'b1 && ready === 1'b1) begin
            ready_from_state = $realtime == power_up_ns || sequencer_edges <= STATE_EDGES;
            if (vout >= dut.vref - MARGIN_V) begin
                ready_good = 1'b1;
                if ($realtime - power_up_ns > ready_latest_ns)
                    ready_latest_ns = $realtime - power_up_ns;
            end
        end else if (en === 1'b1 && ready_good) begin
            ready_dropped = 1'b1;
        end
    end

    task automatic power_up(input int number);
        en = 1'b0;
        #(2 * PERIOD_NS);
        @(posedge clk);
        #(real'($unsigned($random(seed)) % 200) / 10.0);

        dut.vout = 0.0;
        dut.vfly = 0.0;
        dut.vcb = 0.0;
        dut.decision = 1'b0;
        dut.pump_raw = 1'b0;
        dut.gclk_phase = 1'b0;
        dut.gclk_late = 1'b0;
        state = start_state(number);
        {dut.u_sequencer.en_meta, dut.u_sequencer.en_sync, dut.u_sequencer.count,
         dut.u_sequencer.clken_q, dut.u_sequencer.pump_low_meta, dut.u_sequencer.pump_low_sync,
         dut.u_sequencer.pump_periods, dut.u_sequencer.ready_q, dut.seq_clock_open} = state;
        dut.gate_open = 1'b0;
        sequencer_edges = 0;
        ready_good = 1'b0;
        ready_dropped = 1'b0;
        ready_from_state = 1'b0;
        power_up_ns = $realtime;
        en = 1'b1;
    endtask

    // READY against the rail, every nanosecond
    task automatic run_start(input int number);
        logic late_ready;
        logic early_ready;
        real  false_ready_ns;

        power_up(number);
        late_ready = 1'b0;
        early_ready = 1'b0;
        false_ready_ns = 0.0;
        while ($realtime < power_up_ns + START_NS) begin
            #1;
            if (ready === 1'b1 && vout < dut.vref - MARGIN_V) begin
                if ($realtime - power_up_ns > BOUND_NS)
                    late_ready = 1'b1;
                else if (!ready_from_state)
                    early_ready = 1'b1;
                false_ready_ns = $realtime - power_up_ns;
            end
        end
        if (false_ready_ns / PERIOD_NS > false_ready_periods)
            false_ready_periods = false_ready_ns / PERIOD_NS;

        if (late_ready) begin
            failures++;
            $display("# start %0d (state %b): READY high with the rail low after %0.0f ns", number, state, BOUND_NS);
        end
        if (early_ready) begin
            failures++;
            $display("# start %0d (state %b): READY set with the rail low, not by the starting state", number, state);
        end
        if (ready_dropped) begin
            failures++;
            $display("# start %0d (state %b): READY dropped after it was set with the rail up", number, state);
        end
        if (!(ready === 1'b1 && bias_en === 1'b1 && clken === 1'b1 && vout >= dut.vref - MARGIN_V)) begin
            failures++;
            $display("# start %0d (state %b): not regulating with READY high at the end (bias_en %b clken %b ready %b vout %0.3f)",
                     number, state, bias_en, clken, ready, vout);
        end
    endtask

    initial begin
        failures = 0;
        started = 0;
        false_ready_periods = 0.0;
        ready_latest_ns = 0.0;
        seed = SEED + 7919 * (LANE + 1);
        for (index = LANE; index < STARTS; index += LANES) begin
            run_start(index);
            started++;
        end
    end

endmodule


// wake-up, restarts and regulation from EN, one scenario per copy
module seq_sequence #(
    parameter int SCENARIO = 0
) (
    output int  failures,
    output int  checks,
    output int  bias_cycles,
    output int  clken_cycles,
    output real ready_delay_ns,
    output int  gated_periods,
    output real stop_fall_ns
);

    localparam real PERIOD_NS = 20.0;
    localparam real MARGIN_V = 0.020;
    localparam real STOP_NS = 2500.0;
    localparam int  SETTLE_CYCLES = 32;
    localparam int  BIAS_CYCLES = 2;
    localparam int  READY_PERIODS = 5;
    localparam real STOP_FALL_NS = 500.0;
    localparam real CLOCK_OFF_NS = 600.0;
    localparam int  RETURN_PERIODS = 20;

    localparam int WAKE_UP = 0;
    localparam int SHORT_PULSE = 1;
    localparam int LOW_IN_COUNT = 2;
    localparam int CLOCK_STOP = 3;

    logic clk = 1'b0;
    logic clock_stopped = 1'b0;
    real  clock_edge_ns = 0.0;
    logic en = 1'b0;
    real  vout;
    logic pump;
    logic bias_en;
    logic clken;
    logic ready;

    real  pump_fall_ns = -1.0;
    real  pump_fall_vout;
    logic finished = 1'b0;

    leira_model dut (
        .clk     (clk),
        .en      (en),
        .hyst    (2'b01),
        .vout    (vout),
        .pump    (pump),
        .bias_en (bias_en),
        .clken   (clken),
        .ready   (ready)
    );

    // clock as in the converter bench, rising edges at 10 ns + k 20 ns, held low while stopped
    initial begin
        #(PERIOD_NS / 2);
        forever begin
            clk = !clock_stopped;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    always @(clk)
        clock_edge_ns = $realtime;

    always @(negedge pump) begin
        pump_fall_ns = $realtime;
        pump_fall_vout = vout;
    end

    // periods in which the clock gate held the sequencer's clock off with READY high
    initial gated_periods = 0;

    always @(posedge clk) begin
        #1;
        if (ready === 1'b1 && dut.u_sequencer.clk !== 1'b1)
            gated_periods++;
    end

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("# scenario %0d failed at %0.1f ns: %s", SCENARIO, $realtime, what);
        end
    endtask

    task automatic en_low(input string what, input real low_ns);
        real rise_ns;
        en = 1'b0;
        rise_ns = $realtime + low_ns;
        #0.5;
        check(bias_en === 1'b0 && clken === 1'b0 && ready === 1'b0, {what, ": outputs clear at once"});
        while ($realtime < rise_ns - 0.5) begin
            #0.5;
            if (!(bias_en === 1'b0 && clken === 1'b0 && ready === 1'b0)) begin
                check(1'b0, {what, ": outputs held clear while EN is low"});
                break;
            end
        end
        #(rise_ns - $realtime);
        en = 1'b1;
    endtask

    // wake-up after EN has just risen between two clock edges
    task automatic wake_up(input string what, input bit record);
        int  edges;
        real clken_ns;

        edges = 0;
        while (bias_en !== 1'b1 && edges < 10) begin
            @(posedge clk);
            #1;
            edges++;
            check(clken === 1'b0 && ready === 1'b0, {what, ": CLKEN and READY low before BIAS_EN"});
        end
        check(edges == BIAS_CYCLES, $sformatf("%s: BIAS_EN %0d clock cycles after EN", what, edges));
        if (record)
            bias_cycles = edges;

        edges = 0;
        while (clken !== 1'b1 && edges < 60) begin
            @(posedge clk);
            #1;
            edges++;
            check(ready === 1'b0 && bias_en === 1'b1, {what, ": READY low and BIAS_EN high in the count"});
        end
        check(edges == SETTLE_CYCLES, $sformatf("%s: CLKEN %0d clock cycles after BIAS_EN", what, edges));
        if (record)
            clken_cycles = edges;
        clken_ns = $realtime;

        edges = 0;
        while (ready !== 1'b1 && edges < 200) begin
            @(ready or posedge clk);
            if (ready !== 1'b1)
                edges++;
        end
        check(ready === 1'b1, {what, ": READY rises"});
        check(pump_fall_ns > clken_ns && pump_fall_vout > dut.vref,
              {what, ": READY follows PUMP falling with the rail above VREF"});
        check($realtime - pump_fall_ns <= READY_PERIODS * PERIOD_NS,
              $sformatf("%s: READY %0.1f ns after PUMP fell", what, $realtime - pump_fall_ns));
        check(vout >= dut.vref - MARGIN_V, {what, ": rail up when READY rises"});
        if (record)
            ready_delay_ns = $realtime - pump_fall_ns;
    endtask

    // READY must hold through every burst and every gated period
    task automatic regulate(input string what, input real stop_ns);
        int  gated_before;
        real span_ns;

        gated_before = gated_periods;
        span_ns = stop_ns - $realtime;
        while ($realtime < stop_ns) begin
            #1;
            if (ready !== 1'b1 || vout < dut.vref - MARGIN_V) begin
                check(1'b0, $sformatf("%s: READY held with the rail up (ready %b, vout %0.3f)", what, ready, vout));
                break;
            end
        end
        check(gated_periods - gated_before > span_ns / PERIOD_NS / 4,
              $sformatf("%s: sequencer clock gated in %0d periods", what, gated_periods - gated_before));
    endtask

    // READY must fall without the clock, then return once the clock runs again
    task automatic clock_stop(input string what);
        real last_edge_ns;
        int  periods;

        @(negedge clk);
        #1;
        clock_stopped = 1'b1;
        last_edge_ns = clock_edge_ns;
        while (ready === 1'b1 && $realtime < last_edge_ns + CLOCK_OFF_NS)
            #0.5;
        stop_fall_ns = ready === 1'b1 ? -1.0 : $realtime - last_edge_ns;
        check(ready !== 1'b1 && stop_fall_ns <= STOP_FALL_NS,
              $sformatf("%s: READY low within %0.0f ns (%0.1f ns)", what, STOP_FALL_NS, stop_fall_ns));
        check(pump === 1'b1, {what, ": PUMP high when READY falls"});

        #(last_edge_ns + CLOCK_OFF_NS - $realtime);
        check(ready === 1'b0, {what, ": READY held low while the clock is stopped"});
        clock_stopped = 1'b0;
        periods = 0;
        while (ready !== 1'b1 && periods < RETURN_PERIODS) begin
            @(posedge clk);
            #1;
            periods++;
        end
        check(ready === 1'b1 && vout >= dut.vref - MARGIN_V,
              $sformatf("%s: READY back with the rail up within %0d clock periods", what, RETURN_PERIODS));
    endtask

    initial begin
        failures = 0;
        checks = 0;
        bias_cycles = 0;
        clken_cycles = 0;
        ready_delay_ns = 0.0;
        stop_fall_ns = 0.0;

        #105;
        en = 1'b1;
        case (SCENARIO)
            WAKE_UP: begin
                wake_up("wake-up", 1'b1);
                regulate("regulation", STOP_NS - 20.0);
            end

            // EN low for 8 ns between two clock edges, while regulating with the clock gated
            SHORT_PULSE: begin
                wake_up("wake-up", 1'b0);
                regulate("regulation", $realtime + 200.0);
                @(posedge clk);
                #5;
                en_low("short EN pulse", 8.0);
                wake_up("restart after a short EN pulse", 1'b0);
                regulate("regulation after the restart", STOP_NS - 20.0);
            end

            // EN falls twelve cycles into the count, for five periods
            LOW_IN_COUNT: begin
                wait (bias_en === 1'b1);
                repeat (12) @(posedge clk);
                #10;
                check(clken === 1'b0, "EN falls in the count");
                en_low("EN low in the count", 5 * PERIOD_NS);
                wake_up("restart after EN low in the count", 1'b0);
                regulate("regulation after the restart", STOP_NS - 20.0);
            end

            // CLK stops in regulation, so the pump runs on with the sequencer's clock stopped
            CLOCK_STOP: begin
                wake_up("wake-up", 1'b0);
                regulate("regulation", $realtime + 300.0);
                clock_stop("clock stopped");
                regulate("regulation after the clock returns", STOP_NS - 20.0);
            end

            default: check(1'b0, "known scenario");
        endcase
        finished = 1'b1;
    end

    // a scenario that has not reached its end by then counts as a failure
    initial begin
        #(STOP_NS - 10.0);
        check(finished === 1'b1, "scenario complete");
    end

endmodule


module seq_bench;

    localparam real STOP_NS = 2500.0;
    localparam real PERIOD_NS = 20.0;
    localparam int  SCENARIOS = 4;
    localparam int  CLOCK_STOP = 3;
    localparam int  STARTS = 300;
    localparam int  LANES = 25;
    localparam int  PUMP_HIGH_PERIODS = 8;

    int  scenario_failures [SCENARIOS];
    int  scenario_checks [SCENARIOS];
    int  scenario_bias_cycles [SCENARIOS];
    int  scenario_clken_cycles [SCENARIOS];
    real scenario_ready_delay [SCENARIOS];
    int  scenario_gated [SCENARIOS];
    real scenario_stop_fall [SCENARIOS];
    int  lane_failures [LANES];
    int  lane_started [LANES];
    real lane_false_ready [LANES];
    real lane_ready_latest [LANES];

    for (genvar i = 0; i < SCENARIOS; i++) begin : scenarios
        seq_sequence #(.SCENARIO(i)) scenario (
            .failures       (scenario_failures[i]),
            .checks         (scenario_checks[i]),
            .bias_cycles    (scenario_bias_cycles[i]),
            .clken_cycles   (scenario_clken_cycles[i]),
            .ready_delay_ns (scenario_ready_delay[i]),
            .gated_periods  (scenario_gated[i]),
            .stop_fall_ns   (scenario_stop_fall[i])
        );
    end

    for (genvar i = 0; i < LANES; i++) begin : lanes
        seq_lane #(.LANE(i), .LANES(LANES), .STARTS(STARTS)) lane (
            .failures            (lane_failures[i]),
            .started             (lane_started[i]),
            .false_ready_periods (lane_false_ready[i]),
            .ready_latest_ns     (lane_ready_latest[i])
        );
    end

    initial begin
        int  failures;
        int  checks;
        int  starts;
        int  start_failures;
        int  gated;
        real false_ready;
        real ready_latest;

        #(STOP_NS);
        failures = 0;
        checks = 0;
        gated = 0;
        for (int i = 0; i < SCENARIOS; i++) begin
            failures += scenario_failures[i];
            checks += scenario_checks[i];
            gated += scenario_gated[i];
        end

        // every lane runs to its last start
        do begin
            #100;
            starts = 0;
            for (int i = 0; i < LANES; i++)
                starts += lane_started[i];
        end while (starts < STARTS);

        start_failures = 0;
        false_ready = 0.0;
        ready_latest = 0.0;
        for (int i = 0; i < LANES; i++) begin
            start_failures += lane_failures[i];
            if (lane_false_ready[i] > false_ready)
                false_ready = lane_false_ready[i];
            if (lane_ready_latest[i] > ready_latest)
                ready_latest = lane_ready_latest[i];
        end
        checks += 4 * starts;
        failures += start_failures;

        $display("bias_cycles = %0d", scenario_bias_cycles[0]);
        $display("clken_cycles = %0d", scenario_clken_cycles[0]);
        $display("ready_delay_ns = %0.1f", scenario_ready_delay[0]);
        $display("gated_periods = %0d", gated);
        $display("clock_stop_fall_ns = %0.1f", scenario_stop_fall[CLOCK_STOP]);
        $display("starts = %0d", starts);
        $display("start_failures = %0d", start_failures);
        $display("recovery_bound_periods = %0d", PUMP_HIGH_PERIODS + 1);
        $display("recovery_worst_periods = %0.2f", false_ready);
        $display("ready_latest_ns = %0.1f", ready_latest);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
