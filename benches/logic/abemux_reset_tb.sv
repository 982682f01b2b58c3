// Reset test of the macro model in Icarus, with a copy that never sees pd to show that the test sees unknowns
`timescale 1ns / 1fs

module abemux_reset_tb;

    parameter real STEP_NS = 0.02;
    parameter real TIME_LIMIT_NS = 2000.0;

    localparam real PERIOD = 10.0;
    localparam int  OUTPUTS = 10;
    localparam int  LOGIC_OUTPUTS = 8;

    real  inp_a = 0.62, inn_a = 0.27, inp_b = 0.31, inn_b = 0.55;
    real  vdd = 1.2, avdd = 3.3, ibias = 20.0e-6, vss = 0.0;
    real  outp, outn, outp_unreset, outn_unreset;
    logic clk = 1'b0, clock_on = 1'b0;
    logic sel = 1'b0;
    logic zero = 1'b0;
    logic ready, ready_unreset;

    // pd is left unknown until the bench applies it, and the copy's pd stays low throughout.
    logic pd;
    logic pd_never = 1'b0;

    abemux_model #(.STEP_NS(STEP_NS)) dut (
        .inp_a(inp_a), .inn_a(inn_a), .inp_b(inp_b), .inn_b(inn_b), .outp(outp), .outn(outn),
        .sel(sel), .zero(zero), .pd(pd), .clk(clk), .ready(ready),
        .ibias(ibias), .vdd(vdd), .avdd(avdd), .vss(vss)
    );

    abemux_model #(.STEP_NS(STEP_NS)) unreset (
        .inp_a(inp_a), .inn_a(inn_a), .inp_b(inp_b), .inn_b(inn_b), .outp(outp_unreset), .outn(outn_unreset),
        .sel(sel), .zero(zero), .pd(pd_never), .clk(clk), .ready(ready_unreset),
        .ibias(ibias), .vdd(vdd), .avdd(avdd), .vss(vss)
    );

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    int self_check_failures = 0;

    task automatic self_check_fail(input string message);
        self_check_failures++;
        $display("FAIL self-check at %0.3f ns: %s", $realtime, message);
    endtask

    function automatic bit is_number(input real value);
        return value == value && value - value == 0.0;
    endfunction

    // Macro outputs
    string output_names[OUTPUTS] = '{"ready", "src_en_a", "sink_en_a", "shunt_a", "src_en_b", "sink_en_b",
                                     "shunt_b", "zero_en", "outp", "outn"};

    function automatic logic [OUTPUTS-1:0] unknown_dut();
        logic [LOGIC_OUTPUTS-1:0] controls;
        int i;
        controls = {dut.ready, dut.src_en_a, dut.sink_en_a, dut.shunt_a, dut.src_en_b, dut.sink_en_b, dut.shunt_b,
                    dut.zero_en};
        for (i = 0; i < LOGIC_OUTPUTS; i++) unknown_dut[i] = (controls[LOGIC_OUTPUTS-1-i] !== 1'b0 &&
                                                            controls[LOGIC_OUTPUTS-1-i] !== 1'b1);
        unknown_dut[8] = !is_number(outp);
        unknown_dut[9] = !is_number(outn);
    endfunction

    function automatic int unknown_controls_unreset();
        logic [LOGIC_OUTPUTS-1:0] controls;
        int i;
        controls = {unreset.ready, unreset.src_en_a, unreset.sink_en_a, unreset.shunt_a, unreset.src_en_b,
                    unreset.sink_en_b, unreset.shunt_b, unreset.zero_en};
        unknown_controls_unreset = 0;
        for (i = 0; i < LOGIC_OUTPUTS; i++)
            if (controls[i] !== 1'b0 && controls[i] !== 1'b1) unknown_controls_unreset++;
    endfunction

    // Unknown outputs after reset
    // Every change of a control is looked at once pd has been applied, and the outputs every 0.1 ns. An output
    // counts once, however often it is unknown.
    logic                reset_applied = 1'b0;
    logic [OUTPUTS-1:0]  seen_unknown = '0;

    task automatic look(input string moment);
        logic [OUTPUTS-1:0] unknown;
        int i;
        unknown = unknown_dut();
        for (i = 0; i < OUTPUTS; i++)
            if (unknown[i] && !seen_unknown[i]) $display("FAIL at %0.3f ns: %s unknown %s", $realtime,
                                                        output_names[i], moment);
        seen_unknown |= unknown;
    endtask

    always @(dut.ready, dut.src_en_a, dut.sink_en_a, dut.shunt_a, dut.src_en_b, dut.sink_en_b, dut.shunt_b,
             dut.zero_en)
        if (reset_applied) begin
            #(1.0e-6);
            look("after a change");
        end

    initial begin
        #(0.05);
        forever begin
            if (reset_applied) look("at a sample");
            #(0.1);
        end
    end

    // Registers of the sequencer, each of which must start unknown
    task automatic check_registers_unknown(input string copy, input logic [15:0] bits, input int width,
                                           input string name);
        int i;
        for (i = 0; i < width; i++)
            if (bits[i] !== 1'bx)
                self_check_fail($sformatf("register %s of %s is %b at time 0, not unknown", name, copy, bits[i]));
    endtask

    task automatic check_all_registers_unknown();
        check_registers_unknown("dut", dut.sequencer.release_meta, 1, "release_meta");
        check_registers_unknown("dut", dut.sequencer.released, 1, "released");
        check_registers_unknown("dut", dut.sequencer.sel_meta, 1, "sel_meta");
        check_registers_unknown("dut", dut.sequencer.sel_sync, 1, "sel_sync");
        check_registers_unknown("dut", dut.sequencer.zero_meta, 1, "zero_meta");
        check_registers_unknown("dut", dut.sequencer.zero_sync, 1, "zero_sync");
        check_registers_unknown("dut", dut.sequencer.zero_en, 1, "zero_en");
        check_registers_unknown("dut", dut.sequencer.settle, $bits(dut.sequencer.settle), "settle");
        check_registers_unknown("dut", dut.sequencer.count, $bits(dut.sequencer.count), "count");
        check_registers_unknown("dut", dut.sequencer.src_en_a, 1, "src_en_a");
        check_registers_unknown("dut", dut.sequencer.sink_en_a, 1, "sink_en_a");
        check_registers_unknown("dut", dut.sequencer.shunt_a, 1, "shunt_a");
        check_registers_unknown("dut", dut.sequencer.src_en_b, 1, "src_en_b");
        check_registers_unknown("dut", dut.sequencer.sink_en_b, 1, "sink_en_b");
        check_registers_unknown("dut", dut.sequencer.shunt_b, 1, "shunt_b");
        check_registers_unknown("dut", dut.sequencer.ready_q, 1, "ready_q");
        check_registers_unknown("the copy", unreset.sequencer.src_en_a, 1, "src_en_a");
        check_registers_unknown("the copy", unreset.sequencer.count, $bits(unreset.sequencer.count), "count");
        check_registers_unknown("the copy", unreset.sequencer.ready_q, 1, "ready_q");
    endtask

    // The copy without pd must show every control unknown, or this test could not see one.
    task automatic check_unreset(input string moment);
        int unknown;
        unknown = unknown_controls_unreset();
        if (unknown != LOGIC_OUTPUTS)
            self_check_fail($sformatf("without pd only %0d of %0d controls are unknown %s", unknown,
                                      LOGIC_OUTPUTS, moment));
        else if (is_number(outp_unreset) && is_number(outn_unreset))
            $display("  without pd all %0d controls are unknown %s, and the outputs are numbers", LOGIC_OUTPUTS,
                     moment);
        else
            $display("  without pd all %0d controls are unknown %s, and the outputs are not numbers",
                     LOGIC_OUTPUTS, moment);
    endtask

    int count, i;

    initial begin
        check_all_registers_unknown();
        if (is_number(0.0 / 0.0) || is_number(1.0 / 0.0) || !is_number(0.45))
            self_check_fail("the test of a number is wrong");

        // pd with the clock stopped
        #(1.0);
        pd = 1'b1;
        reset_applied = 1'b1;
        #(1.0);
        check_unreset("with the clock stopped");
        #(48.0);

        // Release with the clock stopped, so only the reset itself leaves the registers known
        pd = 1'b0;
        #(20.0);
        look("after release with the clock stopped");

        // Wake-up, a changeover and a second pd with the clock running
        clock_on = 1'b1;
        #(200.0);
        check_unreset("after 20 clocks");
        $display("  ready is %b after the wake-up", ready);
        sel = 1'b1;
        #(150.0);
        zero = 1'b1;
        #(120.0);
        $display("  ready is %b in zero mode", ready);
        pd = 1'b1;
        #(3.3);
        look("under the second pd");
        #(50.0);
        pd = 1'b0;
        #(150.0);
        check_unreset("at the end");

        count = 0;
        for (i = 0; i < OUTPUTS; i++) count += seen_unknown[i];
        if (self_check_failures != 0)
            $fatal(1, "abemux_reset_tb: %0d self-check failures, so the reset test is not valid",
                   self_check_failures);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

    initial begin
        #(TIME_LIMIT_NS);
        $fatal(1, "abemux_reset_tb: simulated time limit of %0.0f ns reached", TIME_LIMIT_NS);
    end

endmodule
