`timescale 1ns/1ps

module leira_model (
    input  logic       clk,
    input  logic       en,
    input  logic [1:0] hyst,
    output real        vout,
    output logic       pump,
    output logic       bias_en,
    output logic       clken,
    output logic       ready
);

    // bench
    real vin_start;
    real vin_end;
    real ramp_start_ns;
    real ramp_stop_ns;
    real vref;
    real load_ma;
    real load_knee_v;
    real cout_nf;
    real rsupply_ohm;

    // comparator trips relative to vref, and delays from a trip crossing to pump
    real upper_mv [4];
    real lower_mv [4];
    real delay_rise_ns [4];
    real delay_fall_ns [4];

    // clock path and power stage
    real phase_delay_ns;
    real dead_ns;
    real r1_ohm;
    real r2_ohm;
    real r3_ohm;
    real r4_ohm;
    real cfly_pf;
    real cb_pf;

    // pump timer of leira_logic
    real timeout_ns;

    // consumption
    real iq_pump_ua;
    real iq_idle_ua;
    real qdrive_pc;
    real qclock_pc;

    real step_ns;

    // analog state
    real vin;
    real vfly;
    real vcb;
    real iload;
    real istage;
    real iin;
    real qin = 0.0;
    real lower_v;
    real upper_v;

    logic started;
    logic clk_enabled;
    logic gate_open;
    logic gclk;
    logic gclk_phase = 1'b0;
    logic gclk_late = 1'b0;
    logic series;
    logic parallel;
    logic series_before;
    logic parallel_before;
    logic decision = 1'b0;
    logic pump_raw = 1'b0;
    logic seq_clock_open;
    logic seq_clock;
    logic timeout = 1'b0;
    int   timer_starts = 0;

    function automatic real plusarg(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value))
            return value;
        return fallback;
    endfunction

    // parameters, defaulting to the figures of the model testbench's block runs at tt
    initial begin
        vin_start     = plusarg("vin", 1.8);
        vin_end       = plusarg("vin_end", vin_start < 1.7 ? vin_start + 0.04 : vin_start - 0.04);
        ramp_start_ns = plusarg("ramp_start_ns", 3000.0);
        ramp_stop_ns  = plusarg("ramp_stop_ns", 6000.0);
        vref          = plusarg("vref", 0.70);
        load_ma       = plusarg("load_ma", 1.0);
        load_knee_v   = plusarg("load_knee_v", 0.05);
        cout_nf       = plusarg("cout_nf", 2.0);
        rsupply_ohm   = plusarg("rsupply_ohm", 0.5);

        upper_mv[0]   = plusarg("upper00_mv", 1.987);
        lower_mv[0]   = plusarg("lower00_mv", -1.868);
        upper_mv[1]   = plusarg("upper01_mv", 3.832);
        lower_mv[1]   = plusarg("lower01_mv", -3.777);
        upper_mv[2]   = plusarg("upper10_mv", 5.688);
        lower_mv[2]   = plusarg("lower10_mv", -5.678);
        upper_mv[3]   = plusarg("upper11_mv", 7.527);
        lower_mv[3]   = plusarg("lower11_mv", -7.579);
        delay_rise_ns[0] = plusarg("delay_rise00_ns", 9.741);
        delay_fall_ns[0] = plusarg("delay_fall00_ns", 4.927);
        delay_rise_ns[1] = plusarg("delay_rise01_ns", 9.854);
        delay_fall_ns[1] = plusarg("delay_fall01_ns", 4.964);
        delay_rise_ns[2] = plusarg("delay_rise10_ns", 9.798);
        delay_fall_ns[2] = plusarg("delay_fall10_ns", 4.955);
        delay_rise_ns[3] = plusarg("delay_rise11_ns", 9.855);
        delay_fall_ns[3] = plusarg("delay_fall11_ns", 4.98);

        phase_delay_ns = plusarg("phase_delay_ns", 1.128);
        dead_ns        = plusarg("dead_ns", 0.9425);
        r1_ohm         = plusarg("r1_ohm", 16.14);
        r2_ohm         = plusarg("r2_ohm", 14.25);
        r3_ohm         = plusarg("r3_ohm", 9.707);
        r4_ohm         = plusarg("r4_ohm", 9.423);
        cfly_pf        = plusarg("cfly_pf", 99.99);
        cb_pf          = plusarg("cb_pf", 0.8831);

        iq_pump_ua = plusarg("iq_pump_ua", 49.68);
        iq_idle_ua = plusarg("iq_idle_ua", 48.79);
        qdrive_pc  = plusarg("qdrive_pc", 2.747);
        qclock_pc  = plusarg("qclock_pc", 0.0559);

        timeout_ns = plusarg("timeout_ns", 306.0);

        step_ns = plusarg("step_ns", 0.02);
    end

    // supply with its small ramp
    function automatic real supply(input real time_ns);
        if (time_ns <= ramp_start_ns)
            return vin_start;
        if (time_ns >= ramp_stop_ns)
            return vin_end;
        return vin_start + (vin_end - vin_start) * (time_ns - ramp_start_ns) / (ramp_stop_ns - ramp_start_ns);
    endfunction

    // sequencer clear at start
    // Icarus clears the sequencer only on an edge of EN, so EN is seen high for the first
    // picosecond, as in the d_cosim wrapper, to give a low EN at time zero its clear.
    initial begin
        started = 1'b0;
        #0.001 started = 1'b1;
    end

    // clock and with en
    assign clk_enabled = clk && en;

    // sequencer clock, kit clock gate enabled by PUMP or READY_N
    always_latch begin
        if (!clk_enabled)
            seq_clock_open = pump || !ready;
        seq_clock = clk_enabled && seq_clock_open;
    end

    // pump timer, restarted by each PUMP rise and cleared at once while PUMP is low
    // PUMP is held low while BIAS_EN is low, so the timer's power-down state needs no model of its own.
    task automatic expire(input int start);
        #(timeout_ns);
        if (start == timer_starts)
            timeout = 1'b1;
    endtask

    always @(pump) begin
        timer_starts++;
        timeout = 1'b0;
        if (pump === 1'b1)
            fork
                expire(timer_starts);
            join_none
    end

    sequencer u_sequencer (
        .clk     (seq_clock),
        .en      (en || !started),
        .pump    (pump),
        .timeout (timeout),
        .bias_en (bias_en),
        .clken   (clken),
        .ready   (ready)
    );

    // comparator, lower-bound hysteretic
    // pump follows the decision by a transport delay, and rests low while the bias is off
    always @(decision)
        pump_raw <= #(decision ? delay_rise_ns[hyst] : delay_fall_ns[hyst]) decision;

    assign pump = bias_en && pump_raw === 1'b1;

    // clock gate, latch transparent while the clock is low
    always_latch begin
        if (!clk_enabled)
            gate_open = pump && clken;
    end

    assign gclk = clk_enabled && gate_open;

    // non-overlap and drivers
    // both phases break at the delayed clock edge and the next one makes after the dead time
    always @(gclk)
        gclk_phase <= #(phase_delay_ns) gclk;

    always @(gclk)
        gclk_late <= #(phase_delay_ns + dead_ns) gclk;

    assign series   = bias_en && gclk_phase === 1'b1 && gclk_late === 1'b1;
    assign parallel = bias_en && gclk_phase === 1'b0 && gclk_late === 1'b0;

    // drive and clock charge
    always @(posedge gclk)
        qin = qin + qdrive_pc * 1e-12;

    always @(posedge clk_enabled)
        qin = qin + qclock_pc * 1e-12;

    // power stage, flying capacitor and output
    initial begin
        real dt;
        vout = 0.0;
        vfly = 0.0;
        vcb = 0.0;
        istage = 0.0;
        series_before = 1'b0;
        parallel_before = 1'b0;
        #0;
        dt = step_ns * 1e-9;

        forever begin
            #(step_ns);
            vin = supply($realtime);
            iload = load_ma * 1e-3 * $tanh(vout / load_knee_v);

            // s3 closes before s1, so the bottom plate charges from the rail
            if (series && !series_before) begin
                vout = (cout_nf * vout + cb_pf * 1e-3 * vcb) / (cout_nf + cb_pf * 1e-3);
                vcb = vout;
            end

            // s4 closes before s2, so the bottom plate discharges to vss
            if (parallel && !parallel_before)
                vcb = 0.0;

            // series phase: vin, s1, cfly, s3 into the rail
            // parallel phase: vss, s4, cfly, s2 into the rail
            if (series) begin
                istage = (vin - vfly - vout) / (rsupply_ohm + r1_ohm + r3_ohm);
                vfly = vfly + istage * dt / (cfly_pf * 1e-12);
                vcb = vout + istage * r3_ohm;
            end else if (parallel) begin
                istage = (vfly - vout) / (r2_ohm + r4_ohm);
                vfly = vfly - istage * dt / (cfly_pf * 1e-12);
                vcb = -istage * r4_ohm;
            end else begin
                istage = 0.0;
            end

            vout = vout + (istage - iload) * dt / (cout_nf * 1e-9);

            // input current
            iin = (series ? istage : 0.0) + (bias_en ? (pump ? iq_pump_ua : iq_idle_ua) * 1e-6 : 0.0);
            qin = qin + iin * dt;

            series_before = series;
            parallel_before = parallel;

            // comparator trips for the present code
            lower_v = vref + lower_mv[hyst] * 1e-3;
            upper_v = vref + upper_mv[hyst] * 1e-3;
            if (vout < lower_v)
                decision = 1'b1;
            else if (vout > upper_v)
                decision = 1'b0;
        end
    end

endmodule
