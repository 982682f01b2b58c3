// Drives the real-number model with path A selected and records its outputs, for the model's bandwidth and
// SFDR. After power-up at rest around +centre volts, path A's pair gets either a differential tone or a
// differential step at +start_ns, and the outputs are written from +record_ns on, every +sample_ps, for +length_ns.
// In zero mode path A's pair stands at +amplitude either side of +centre, and zero rises at +start_ns. In
// wake_zero mode zero is high from the start, so the macro wakes straight into zero mode from outputs at 0 V.
`timescale 1ns / 1fs

module abemux_model_bench;

    parameter real STEP_NS = 0.002;

    localparam real PERIOD = 10.0;
    localparam real PI = 3.141592653589793;

    real  centre = 0.45;
    real  inp_a = 0.45, inn_a = 0.45, inp_b = 0.45, inn_b = 0.45;
    real  vdd = 1.2, avdd = 3.3, ibias = 20.0e-6, vss = 0.0;
    real  outp, outn;
    logic clk = 1'b0;
    logic sel = 1'b0;
    logic zero = 1'b0;
    logic pd = 1'b1;
    logic ready;

    abemux_model #(.STEP_NS(STEP_NS)) dut (
        .inp_a(inp_a), .inn_a(inn_a), .inp_b(inp_b), .inn_b(inn_b), .outp(outp), .outn(outn),
        .sel(sel), .zero(zero), .pd(pd), .clk(clk), .ready(ready),
        .ibias(ibias), .vdd(vdd), .avdd(avdd), .vss(vss)
    );

    always #(PERIOD / 2) clk = ~clk;

    string mode = "tone", output_name = "model.txt";
    real   frequency = 100.0e6, amplitude = 0.2, start_ns = 200.0, record_ns = 220.0, length_ns = 40.0;
    real   sample_ps = 10.0;

    // Power-up
    initial begin
        #(20.0) pd = 1'b0;
        #(start_ns - 40.0);
        if (mode != "wake_zero" && ready !== 1'b1) $fatal(1, "abemux_model_bench: path A is not ready 20 ns before the stimulus");
    end

    // Stimulus
    // Each level is set half a model step ahead of the step that reads it, with the value for that step's time.
    function automatic real drive(input realtime at);
        if (mode == "zero" || mode == "wake_zero") return amplitude;
        if (at < start_ns) return 0.0;
        if (mode == "step") return amplitude;
        return amplitude * $sin(2.0 * PI * frequency * (at - start_ns) * 1.0e-9);
    endfunction

    initial begin
        #(STEP_NS / 2);
        forever begin
            inp_a = centre + drive($realtime + STEP_NS / 2);
            inn_a = centre - drive($realtime + STEP_NS / 2);
            inp_b = centre;
            inn_b = centre;
            #(STEP_NS);
        end
    end

    // Settings, then the record
    // Samples are read half a model step after the step at their time.
    integer file, count, index;

    initial begin
        void'($value$plusargs("mode=%s", mode));
        void'($value$plusargs("output=%s", output_name));
        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("start_ns=%f", start_ns));
        void'($value$plusargs("record_ns=%f", record_ns));
        void'($value$plusargs("length_ns=%f", length_ns));
        void'($value$plusargs("sample_ps=%f", sample_ps));
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("avdd=%f", avdd));
        void'($value$plusargs("centre=%f", centre));
        if (mode != "tone" && mode != "step" && mode != "zero" && mode != "wake_zero")
            $fatal(1, "abemux_model_bench: mode %s is none of tone, step, zero and wake_zero", mode);
        if (centre < 0.2 || centre > 0.7) $fatal(1, "abemux_model_bench: the centre %f V is outside the input range", centre);
        if (sample_ps < 1.0e3 * STEP_NS || length_ns <= 0.0 || start_ns < 60.0)
            $fatal(1, "abemux_model_bench: the stimulus must start after power-up and the record be sampled no finer than the model");
        if (mode == "wake_zero") zero = 1'b1;
        if (mode == "zero") fork
            #(start_ns) zero = 1'b1;
        join_none

        file = $fopen(output_name, "w");
        if (file == 0) $fatal(1, "abemux_model_bench: cannot write %s", output_name);
        $fdisplay(file, "time outp outn");
        count = $rtoi(length_ns * 1.0e3 / sample_ps + 0.5) + 1;
        #(record_ns + STEP_NS / 2);
        for (index = 0; index < count; index++) begin
            $fdisplay(file, "%.9e %.12e %.12e", (record_ns + index * sample_ps * 1.0e-3) * 1.0e-9, outp, outn);
            #(sample_ps * 1.0e-3);
        end
        $fclose(file);
        $finish;
    end

endmodule
