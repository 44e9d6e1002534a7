`timescale 1ns/1ps

module leira_model_bench;

    real period_ns;
    real en_ns;
    real stop_ns;
    real sample_ns;
    integer code;
    string path;
    integer file;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic [1:0] hyst;
    real        vout;
    logic       pump;
    logic       bias_en;
    logic       clken;
    logic       ready;

    leira_model dut (
        .clk     (clk),
        .en      (en),
        .hyst    (hyst),
        .vout    (vout),
        .pump    (pump),
        .bias_en (bias_en),
        .clken   (clken),
        .ready   (ready)
    );

    initial begin
        if (!$value$plusargs("period_ns=%f", period_ns))
            period_ns = 20.0;
        if (!$value$plusargs("en_ns=%f", en_ns))
            en_ns = 100.0;
        if (!$value$plusargs("stop_ns=%f", stop_ns))
            stop_ns = 6000.0;
        if (!$value$plusargs("sample_ns=%f", sample_ns))
            sample_ns = 0.05;
        if (!$value$plusargs("code=%d", code))
            code = 1;
        if (!$value$plusargs("out=%s", path))
            path = "model.dat";
        hyst = code[1:0];
    end

    // clock as in the converter bench, first rising edge at 10 ns
    initial begin
        #(period_ns / 2);
        forever begin
            clk = 1'b1;
            #(period_ns / 2);
            clk = 1'b0;
            #(period_ns / 2);
        end
    end

    initial begin
        #(en_ns);
        en = 1'b1;
    end

    // samples in the converter bench's columns
    // logic levels are written at vin, and the input current is the mean over each sample
    initial begin
        real charge_before;
        real vin;
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("cannot write %s", path);
            $fatal(1);
        end
        $fdisplay(file, "time vout vref pump gclk ready en cb ct g1 g2 g3 g4 vin ipin ibias iload");
        charge_before = 0.0;
        #0.001;
        while ($realtime < stop_ns) begin
            #(sample_ns);
            vin = dut.vin;
            $fdisplay(file, "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e",
                      $realtime * 1e-9, vout, dut.vref, pump * vin, dut.gclk * vin, ready * vin, en * vin,
                      dut.vcb, dut.vfly + dut.vcb, (!dut.series) * vin, dut.parallel * vin, dut.series * vin,
                      dut.parallel * vin, vin, (dut.qin - charge_before) / (sample_ns * 1e-9), 0.0, dut.iload);
            charge_before = dut.qin;
        end
        $fclose(file);
        $finish;
    end

endmodule
