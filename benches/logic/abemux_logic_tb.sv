// Self-checking testbench of the sequencer RTL driving the real-number model of the macro
`timescale 1ns / 1fs

// A rule on the model's state that must not be broken for any length of time. Its input comes from zero-delay
// logic, so a break that ends within the same time step (a pin and the output that it masks changing in turn)
// is not counted. A break is reported with its start and length once it ends, or when the run ends.
module abemux_logic_rule #(
    parameter string RULE = ""
) (
    input  logic broken,
    output int   failures
);
    logic    active = 1'b0;
    realtime since;

    initial failures = 0;

    task automatic report();
        failures++;
        $display("FAIL at %0.3f ns: %s, for %0.3f ns", since, RULE, $realtime - since);
    endtask

    always @(broken) begin
        if (broken !== 1'b0 && !active) begin
            active = 1'b1;
            since = $realtime;
        end else if (broken === 1'b0 && active) begin
            active = 1'b0;
            if ($realtime > since) report();
        end
    end

    task automatic close();
        if (active && $realtime > since) report();
        active = 1'b0;
    endtask
endmodule

module abemux_logic_tb;

    // The inputs are steps between DC levels and the model moves each output by an exact exponential, so 20 ps
    // steps are enough. At tt the figures were the same with the model's default of 2 ps.
    parameter real STEP_NS = 0.02;
    parameter real TIME_LIMIT_NS = 80000.0;

    localparam real PERIOD = 10.0;
    localparam real SETTLED_V = 1.0e-3;
    localparam real READY_BOUND_NS = 100.0;
    localparam real FOLLOW_TAUS = 8.0;
    localparam real PD_HOLD = 30.0;
    localparam int  RULES = 9;

    // Sensors, supplies and pins
    real  inp_a = 0.62, inn_a = 0.27, inp_b = 0.31, inn_b = 0.55;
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

    int      failures = 0;
    logic    armed = 1'b0;
    real     follow_ns;
    realtime pd_fall = 0.0, sel_change = 0.0, changed_a = 0.0, changed_b = 0.0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    realtime ready_rise = 0.0;
    realtime source_fall = -1.0e9, zero_rise = -1.0e9, zero_fall = -1.0e9;

    realtime pd_rise = 0.0;

    always @(negedge pd) pd_fall = $realtime;
    always @(posedge pd) pd_rise = $realtime;

    // A change of the requested state, pd ? none : zero ? zero : sel ? b : a. A sel change under zero changes
    // nothing, and sel_change keeps the time of the last one that did.
    logic [1:0] requested;
    assign requested = pd ? 2'd0 : zero ? 2'd3 : sel ? 2'd2 : 2'd1;
    always @(requested) if (requested != 2'd0) sel_change = $realtime;

    // ready falls in the same time step as every change of the requested state.
    always @(requested) if (armed) begin
        realtime changed;
        changed = $realtime;
        #(1.0e-6);
        if (ready === 1'b1 && ready_rise < changed)
            fail("ready still high after a change of the requested state");
    end
    always @(posedge ready) ready_rise = $realtime;

    task automatic set_a(input real positive, input real negative);
        inp_a = positive;
        inn_a = negative;
        changed_a = $realtime;
    endtask

    task automatic set_b(input real positive, input real negative);
        inp_b = positive;
        inn_b = negative;
        changed_b = $realtime;
    endtask

    // Rules held at every moment once pd has been applied
    int rule_failures[RULES];

    abemux_logic_rule #("paths a and b conduct together") both_paths (
        .broken(armed && dut.path_on_a && dut.path_on_b), .failures(rule_failures[0]));
    abemux_logic_rule #("shunt a conducts while path a conducts") shunt_on_a (
        .broken(armed && dut.shunting_a && dut.path_on_a), .failures(rule_failures[1]));
    abemux_logic_rule #("shunt b conducts while path b conducts") shunt_on_b (
        .broken(armed && dut.shunting_b && dut.path_on_b), .failures(rule_failures[2]));
    abemux_logic_rule #("ready high without the path named by sel conducting alone") ready_path (
        .broken(armed && ready && !(zero ? (dut.zeroing && !dut.path_on_a && !dut.path_on_b) :
                                    sel ? (dut.path_on_b && !dut.path_on_a && !dut.zero_en) :
                                          (dut.path_on_a && !dut.path_on_b && !dut.zero_en))),
        .failures(rule_failures[3]));
    abemux_logic_rule #("ready or a path control active under pd") clamped (
        .broken(armed && pd && (ready || dut.src_en_a || dut.sink_en_a || !dut.shunt_a ||
                                dut.src_en_b || dut.sink_en_b || !dut.shunt_b || dut.zero_en)),
        .failures(rule_failures[4]));
    abemux_logic_rule #("a sink on without its source") sink_alone (
        .broken(armed && ((dut.sink_en_a && !dut.src_en_a) || (dut.sink_en_b && !dut.src_en_b))),
        .failures(rule_failures[5]));
    abemux_logic_rule #("ready or a path control unknown") unknown (
        .broken(armed && ((^{ready, dut.src_en_a, dut.sink_en_a, dut.shunt_a, dut.src_en_b, dut.sink_en_b,
                             dut.shunt_b, dut.zero_en, dut.zeroing, dut.path_on_a, dut.path_on_b}) === 1'bx)),
        .failures(rule_failures[6]));
    abemux_logic_rule #("an output is not a number") not_a_number (
        .broken(armed && (outp != outp || outn != outn)), .failures(rule_failures[7]));
    abemux_logic_rule #("zero asked for while a path conducts") zero_on_path (
        .broken(armed && dut.zero_en && (dut.path_on_a || dut.path_on_b)), .failures(rule_failures[8]));

    // Source and path turn-on
    // A source may start only once the other path's switches have opened, and only after the source bias's wake
    // time.
    // The check waits 1 fs so that a path opening in the same time step counts as open.
    task automatic check_source_rise(input string name, input realtime rise, input logic other_path);
        if (other_path !== 1'b0)
            fail($sformatf("src_en_%s rose while the other path still conducts", name));
        if (dut.zero_en !== 1'b0 || rise - zero_fall < PERIOD - 0.01)
            fail($sformatf("src_en_%s rose %0.3f ns after zero_en fell, less than a clock", name, rise - zero_fall));
        if (!dut.bias_on || rise - pd_fall < dut.source_wake_ns)
            fail($sformatf("src_en_%s rose %0.3f ns after pd fell, before the source bias's wake time of %0.3f ns",
                           name, rise - pd_fall, dut.source_wake_ns));
    endtask

    realtime rise_a, rise_b;

    always @(negedge dut.src_en_a or negedge dut.src_en_b) source_fall = $realtime;
    always @(negedge dut.zero_en) zero_fall = $realtime;

    // Zero turn-on a whole clock after the last source fell, with no path conducting
    always @(posedge dut.zero_en) if (armed) begin
        zero_rise = $realtime;
        #(1.0e-6);
        if (dut.path_on_a !== 1'b0 || dut.path_on_b !== 1'b0)
            fail("zero_en rose while a path still conducts");
        if (zero_rise - source_fall < PERIOD - 0.01)
            fail($sformatf("zero_en rose %0.3f ns after a source fell, less than a clock", zero_rise - source_fall));
    end

    int zero_rises = 0;
    always @(posedge dut.zero_en) zero_rises++;

    always @(posedge dut.src_en_a) if (armed) begin
        rise_a = $realtime;
        #(1.0e-6);
        check_source_rise("a", rise_a, dut.path_on_b);
    end
    always @(posedge dut.src_en_b) if (armed) begin
        rise_b = $realtime;
        #(1.0e-6);
        check_source_rise("b", rise_b, dut.path_on_a);
    end

    // Sink turn-on a clock after its source, and after the sink bias's wake time
    // A sink ahead of its source pulls the stack current out of the 50 ohm sensor.
    task automatic check_sink_rise(input string name, input realtime rise, input realtime source_rise);
        if (rise - source_rise < PERIOD - 0.01)
            fail($sformatf("sink_en_%s rose %0.3f ns after src_en_%s, less than a clock", name,
                           rise - source_rise, name));
        if (!dut.sink_bias_on || rise - pd_fall < dut.sink_wake_ns)
            fail($sformatf("sink_en_%s rose %0.3f ns after pd fell, before the sink bias's wake time of %0.3f ns",
                           name, rise - pd_fall, dut.sink_wake_ns));
    endtask

    realtime sink_rise_a, sink_rise_b;

    always @(posedge dut.sink_en_a) if (armed) begin
        sink_rise_a = $realtime;
        #(1.0e-6);
        check_sink_rise("a", sink_rise_a, rise_a);
    end
    always @(posedge dut.sink_en_b) if (armed) begin
        sink_rise_b = $realtime;
        #(1.0e-6);
        check_sink_rise("b", sink_rise_b, rise_b);
    end

    always @(posedge dut.path_on_a) if (armed && $realtime - pd_fall < dut.source_wake_ns)
        fail("path a conducts before the source bias's wake time");
    always @(posedge dut.path_on_b) if (armed && $realtime - pd_fall < dut.source_wake_ns)
        fail("path b conducts before the source bias's wake time");

    int path_rises_a = 0, path_rises_b = 0;
    always @(posedge dut.path_on_a) path_rises_a++;
    always @(posedge dut.path_on_b) path_rises_b++;

    // Settled output under ready
    // While ready is high and the selected inputs have been steady for follow_ns, each output side lies within
    // 1 mV of its selected input. A break is reported once until ready, sel or the inputs change.
    int episode = 0, episode_reported = -1;
    always @(ready, sel, inp_a, inn_a, inp_b, inn_b) episode++;

    task automatic check_settled();
        real want_p, want_n;
        realtime steady;
        // The model's outputs do not move in zero mode yet, so only the paths' outputs are checked.
        if (ready !== 1'b1 || zero !== 1'b0) return;
        steady = sel ? changed_b : changed_a;
        if ($realtime - steady < follow_ns) return;
        want_p = sel ? inp_b : inp_a;
        want_n = sel ? inn_b : inn_a;
        if ((outp - want_p > SETTLED_V || want_p - outp > SETTLED_V ||
             outn - want_n > SETTLED_V || want_n - outn > SETTLED_V) && episode != episode_reported) begin
            episode_reported = episode;
            fail($sformatf("ready with path %s, outputs %0.4f and %0.4f V against inputs %0.4f and %0.4f V",
                           sel ? "b" : "a", outp, outn, want_p, want_n));
        end
    endtask

    always @(posedge ready) if (armed) begin
        #(1.0e-6);
        check_settled();
    end

    // Ready held
    // Once ready has risen it stays high until sel changes or pd rises, since a converter starts to sample on
    // its rise. The check waits 1 fs so that the change that lowered ready counts in the same time step.
    always @(negedge ready) if (armed) begin
        #(1.0e-6);
        if ($realtime - sel_change > 2.0e-6 && $realtime - pd_rise > 2.0e-6)
            fail($sformatf("ready fell %0.3f ns after the requested state last changed and %0.3f ns after pd last rose",
                           $realtime - sel_change, $realtime - pd_rise));
    end

    // Ready within a bound
    // Every sel level held with pd low for the specification's wake-up time must have brought ready.
    realtime late_reported = -1.0;

    task automatic check_ready_bound();
        realtime steady;
        steady = (sel_change > pd_fall) ? sel_change : pd_fall;
        if (pd === 1'b0 && ready !== 1'b1 && $realtime - steady > READY_BOUND_NS && late_reported != steady) begin
            late_reported = steady;
            fail($sformatf("no ready %0.0f ns after sel or pd last changed, at %0.3f ns", READY_BOUND_NS, steady));
        end
    endtask

    // The samples fall 50 ps off every clock edge and every whole nanosecond.
    initial begin
        #(0.05);
        forever begin
            if (armed) begin
                check_settled();
                check_ready_bound();
            end
            #(0.1);
        end
    end

    // Sequencer states met by pd
    string state_names[$];
    int    state_hits[$];

    function automatic string sequencer_state();
        if (!dut.sequencer.released) begin
            if (dut.sequencer.release_meta) return "release, second stage";
            return "release, first stage";
        end
        if (dut.sequencer.idle) begin
            if (dut.sequencer.wake_done) return "wake done, sources off";
            return $sformatf("wake count %0d", dut.sequencer.count);
        end
        if (dut.sequencer.zero_en) begin
            if (dut.sequencer.change) return "zero, leaving";
            if (!dut.sequencer.ready_q) return "zero, ready pending";
            return "zero, ready";
        end
        if (!dut.sequencer.on_a && !dut.sequencer.on_b) return "sink pending";
        if (dut.sequencer.change) return "changeover";
        if (!dut.sequencer.ready_q) return "ready pending";
        if (dut.sequencer.sel_meta !== dut.sequencer.sel_sync) return "ready, sel sampled";
        return "ready";
    endfunction

    // pd on a clock edge meets the state that the edge leaves, so it does not count toward the states met.
    realtime clock_edge = -1.0;
    always @(posedge clk) clock_edge = $realtime;

    task automatic assert_pd(input string name);
        string state;
        int i;
        state = sequencer_state();
        if (clock_edge == $realtime) begin
            $display("  %s: pd on the clock edge that leaves state '%s'", name, state);
        end else begin
            foreach (state_names[i])
                if (state_names[i] == state) state_hits[i]++;
            $display("  %s: pd in state '%s'", name, state);
        end
        pd = 1'b1;
    endtask

    // Case helpers
    task automatic at_phase(input realtime offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic expect_path(input string name);
        real want_p, want_n;
        want_p = sel ? inp_b : inp_a;
        want_n = sel ? inn_b : inn_a;
        if (zero === 1'b1) begin
            if (ready !== 1'b1 || dut.zeroing !== 1'b1 || dut.path_on_a !== 1'b0 || dut.path_on_b !== 1'b0)
                fail($sformatf("%s: ready %b, zero switches %b, paths a %b and b %b in zero mode", name, ready,
                               dut.zeroing, dut.path_on_a, dut.path_on_b));
            return;
        end
        if (ready !== 1'b1 || dut.path_on_a !== !sel || dut.path_on_b !== sel)
            fail($sformatf("%s: ready %b, paths a %b and b %b with sel %b", name, ready, dut.path_on_a,
                           dut.path_on_b, sel));
        else if (outp - want_p > SETTLED_V || want_p - outp > SETTLED_V ||
                 outn - want_n > SETTLED_V || want_n - outn > SETTLED_V)
            fail($sformatf("%s: outputs %0.4f and %0.4f V, path %s inputs %0.4f and %0.4f V", name, outp, outn,
                           sel ? "b" : "a", want_p, want_n));
    endtask

    // Waits for ready, holds two clocks, and checks the path and the outputs.
    task automatic expect_ready(input string name);
        realtime start;
        #(1.0);
        start = $realtime;
        while (ready !== 1'b1 && $realtime - start < READY_BOUND_NS + 2.0 * PERIOD) #(1.0);
        if (ready !== 1'b1) begin
            fail($sformatf("%s: no ready within %0.0f ns", name, $realtime - start));
            return;
        end
        #(2.0 * PERIOD);
        expect_path(name);
    endtask

    task automatic wake(input string name, input logic level, input realtime phase);
        sel = level;
        #(PD_HOLD);
        at_phase(phase);
        pd = 1'b0;
        expect_ready(name);
        $display("  %s: ready %0.3f ns after pd fell", name, ready_rise - pd_fall);
    endtask

    task automatic changeover(input string name, input realtime phase);
        at_phase(phase);
        sel = ~sel;
        expect_ready(name);
    endtask

    task automatic sel_pulse(input string name, input realtime width, input realtime phase);
        logic level;
        level = sel;
        at_phase(phase);
        sel = ~level;
        #(width);
        sel = level;
        // A pulse that a clock edge caught restarts the path after ready has come back.
        #(5.0 * PERIOD);
        expect_ready(name);
    endtask

    task automatic pd_pulse(input string name, input realtime width, input realtime phase);
        at_phase(phase);
        assert_pd(name);
        #(width);
        pd = 1'b0;
        expect_ready(name);
    endtask

    // pd after a number of clock edges of a wake-up
    task automatic pd_in_wake(input logic level, input int edges, input realtime phase);
        string name;
        name = $sformatf("pd %0d edges into a wake-up with sel %b", edges, level);
        pd = 1'b1;
        sel = level;
        #(PD_HOLD);
        at_phase(3.3);
        pd = 1'b0;
        repeat (edges) @(posedge clk);
        #(phase);
        assert_pd(name);
        #(PD_HOLD);
        at_phase(6.1);
        pd = 1'b0;
        expect_ready(name);
    endtask

    // pd after a number of clock edges of a changeover
    task automatic pd_in_changeover(input int edges, input realtime phase);
        string name;
        name = $sformatf("pd %0d edges into a changeover to %s", edges, sel ? "a" : "b");
        at_phase(2.2);
        sel = ~sel;
        repeat (edges) @(posedge clk);
        #(phase);
        assert_pd(name);
        #(PD_HOLD);
        at_phase(4.4);
        pd = 1'b0;
        expect_ready(name);
    endtask

    task automatic zero_change(input string name, input logic level, input realtime phase);
        at_phase(phase);
        zero = level;
        expect_ready(name);
    endtask

    task automatic zero_pulse(input string name, input realtime width, input realtime phase);
        logic level;
        level = zero;
        at_phase(phase);
        zero = ~level;
        #(width);
        zero = level;
        // A pulse that a clock edge caught changes the state twice before ready comes back.
        #(5.0 * PERIOD);
        expect_ready(name);
    endtask

    // pd after a number of clock edges of a change into zero, then a wake-up in zero and a change out of it
    task automatic pd_in_zero(input int edges, input realtime phase);
        string name;
        name = $sformatf("pd %0d edges into a change to zero from %s", edges, sel ? "b" : "a");
        at_phase(2.2);
        zero = 1'b1;
        repeat (edges) @(posedge clk);
        #(phase);
        assert_pd(name);
        #(PD_HOLD);
        at_phase(4.4);
        pd = 1'b0;
        expect_ready(name);
        zero_change({name, ", then out of zero"}, 1'b0, 6.8);
    endtask

    // Cases
    realtime phases[14] = '{0.0, 0.4, 1.1, 1.9, 2.5, 3.3, 4.2, 5.0, 5.8, 6.6, 7.5, 8.3, 9.2, 9.9};
    int i, total, rises_before, wake_cycles;
    logic [6:0] controls_before;

    function automatic logic [6:0] controls();
        return {ready, dut.src_en_a, dut.sink_en_a, dut.shunt_a, dut.src_en_b, dut.sink_en_b, dut.shunt_b};
    endfunction

    initial begin
        state_names = '{"release, first stage", "release, second stage", "wake done, sources off", "sink pending",
                        "ready pending", "ready", "ready, sel sampled", "changeover", "zero, ready pending",
                        "zero, ready"};
        wake_cycles = dut.sequencer.WAKE_CYCLES;
        for (i = 0; i < wake_cycles - 1; i++) state_names.push_back($sformatf("wake count %0d", i));
        foreach (state_names[i]) state_hits.push_back(0);

        #(PERIOD);
        armed = 1'b1;
        follow_ns = FOLLOW_TAUS * dut.output_tau_ns;
        if (!(follow_ns > 0.0 && follow_ns < READY_BOUND_NS))
            $fatal(1, "abemux_logic_tb: output time constant of %0.4f ns is not usable", follow_ns / FOLLOW_TAUS);
        $display("  output time constant %0.4f ns, outputs checked %0.3f ns after an input change",
                 follow_ns / FOLLOW_TAUS, follow_ns);

        $display("case: wake with sel low");
        wake("wake with sel low", 1'b0, 3.1);

        $display("case: changeovers both ways");
        changeover("changeover to b", 2.3);
        changeover("changeover to a", 7.7);
        controls_before = controls();
        repeat (10) @(posedge clk);
        #(1.0);
        if (controls() !== controls_before) fail("a path control moved during ten idle clocks");
        changeover("changeover to b after ten idle clocks", 0.9);
        changeover("changeover to a", 3.8);

        $display("case: output follows the selected input");
        set_a(0.45, 0.40);
        set_b(0.68, 0.21);
        #(follow_ns + 0.5);
        expect_path("path a follows a step of its inputs");
        set_a(0.24, 0.66);
        #(follow_ns + 0.5);
        expect_path("path a follows a change of sign");
        changeover("changeover to b after the steps", 5.4);
        set_b(0.52, 0.36);
        set_a(0.70, 0.20);
        #(follow_ns + 0.5);
        expect_path("path b follows a step of its inputs");
        set_b(0.35, 0.60);
        #(follow_ns + 0.5);
        expect_path("path b follows a change of sign");
        set_a(0.62, 0.27);
        set_b(0.31, 0.55);
        #(follow_ns + 0.5);

        $display("case: sel changes at every phase of the clock");
        foreach (phases[i]) changeover($sformatf("sel changed %0.1f ns after a clock edge", phases[i]), phases[i]);

        $display("case: sel pulses shorter than a clock");
        sel_pulse("sel pulse of 0.3 ns across a clock edge", 0.3, 9.8);
        sel_pulse("sel pulse of 2 ns across a clock edge", 2.0, 9.0);
        sel_pulse("sel pulse of 1 ns between clock edges", 1.0, 3.0);
        sel_pulse("sel pulse of 9 ns between clock edges", 9.0, 0.5);
        changeover("changeover for pulses on the other path", 6.2);
        sel_pulse("sel pulse of 4 ns across a clock edge", 4.0, 8.0);
        sel_pulse("sel pulse of 9.9 ns across a clock edge", 9.9, 0.02);
        sel_pulse("sel pulse of 0.5 ns between clock edges", 0.5, 6.0);

        $display("case: sel pulses of one and two clocks");
        sel_pulse("sel pulse of one clock", PERIOD, 2.0);
        sel_pulse("sel pulse of one clock from just before an edge", PERIOD, 9.93);
        sel_pulse("sel pulse of 15 ns", 1.5 * PERIOD, 4.0);
        sel_pulse("sel pulse of two clocks", 2.0 * PERIOD, 7.0);
        changeover("changeover for pulses of one and two clocks on the other path", 1.4);
        sel_pulse("sel pulse of one clock on the other path", PERIOD, 5.5);
        sel_pulse("sel pulse of two clocks on the other path", 2.0 * PERIOD, 0.3);

        $display("case: sel back during the changeover's off clock");
        at_phase(4.0);
        sel = ~sel;
        @(negedge dut.src_en_a or negedge dut.src_en_b);
        #(3.0);
        sel = ~sel;
        expect_ready("sel back during the off clock");

        $display("case: wake with sel high");
        pd = 1'b1;
        wake("wake with sel high", 1'b1, 8.6);

        $display("case: pd during each step of a wake-up");
        for (i = 0; i <= wake_cycles + 5; i++) pd_in_wake(1'b0, i, 3.0);
        for (i = 0; i <= wake_cycles + 5; i++) pd_in_wake(1'b1, i, 6.5);
        pd_in_wake(1'b0, 2, 0.0);
        pd_in_wake(1'b1, 5, 0.0);

        $display("case: pd during each step of a changeover");
        for (i = 0; i <= 6; i++) pd_in_changeover(i, 3.0);
        for (i = 0; i <= 6; i++) pd_in_changeover(i, 9.7);
        pd_in_changeover(2, 0.0);
        pd_in_changeover(4, 0.0);

        $display("case: pd pulses");
        pd_pulse("pd pulse of 0.4 ns with path a ready", 0.4, 4.4);
        changeover("changeover to b for pd pulses", 1.3);
        pd_pulse("pd pulse of 2 ns with path b ready", 2.0, 9.9);
        pd_pulse("pd pulse of 7 ns with path b ready", 7.0, 0.0);
        pd_pulse("pd pulse of 15 ns with path b ready", 15.0, 5.5);
        at_phase(2.0);
        pd = 1'b1;
        #(PD_HOLD);
        at_phase(7.0);
        pd = 1'b0;
        #(4.0 * PERIOD);
        pd_pulse("pd pulse of 3 ns during a wake-up", 3.0, 1.5);

        $display("case: sel held high through power-down");
        if (sel !== 1'b1) changeover("changeover to b before power-down", 3.6);
        at_phase(1.7);
        pd = 1'b1;
        rises_before = path_rises_a;
        #(50.0);
        at_phase(8.2);
        pd = 1'b0;
        expect_ready("wake on b after power-down on b");
        if (path_rises_a != rises_before) fail("path a conducted during a wake-up with sel held high");

        $display("case: sel raised during power-down");
        changeover("changeover to a before power-down", 4.8);
        at_phase(6.9);
        pd = 1'b1;
        #(5.0);
        sel = 1'b1;
        rises_before = path_rises_a;
        #(50.0);
        at_phase(0.7);
        pd = 1'b0;
        expect_ready("wake on b after power-down on a");
        if (path_rises_a != rises_before) fail("path a conducted during a wake-up with sel high");

        $display("case: sel lowered during power-down");
        at_phase(3.9);
        pd = 1'b1;
        #(5.0);
        sel = 1'b0;
        rises_before = path_rises_b;
        #(50.0);
        at_phase(5.2);
        pd = 1'b0;
        expect_ready("wake on a after power-down on b");
        if (path_rises_b != rises_before) fail("path b conducted during a wake-up with sel low");


        $display("case: zero in the middle of the sequence, raised and dropped at several phases");
        for (i = 0; i < 14; i += 2) begin
            zero_change($sformatf("zero raised %0.1f ns after a clock edge", phases[i]), 1'b1, phases[i]);
            zero_change($sformatf("zero dropped %0.1f ns after a clock edge", phases[13 - i]), 1'b0, phases[13 - i]);
            if (i % 4 == 2) changeover($sformatf("changeover after zero %0d", i), phases[i + 1]);
        end

        $display("case: sel changed during zero");
        zero_change("zero for sel changes", 1'b1, 5.3);
        rises_before = ready_rise;
        for (i = 0; i < 4; i++) begin
            at_phase(phases[3 * i]);
            sel = ~sel;
            #(3.0 * PERIOD);
        end
        at_phase(9.9);
        sel = ~sel;
        #(0.3);
        sel = ~sel;
        #(3.0 * PERIOD);
        if (ready !== 1'b1 || ready_rise != rises_before) fail("ready fell on a sel change during zero");
        expect_path("zero after sel changes");
        zero_change("out of zero after sel changes", 1'b0, 2.6);

        $display("case: zero and sel changed in the same clock");
        at_phase(3.3);
        sel = ~sel;
        zero = 1'b1;
        expect_ready("zero and sel raised together");
        at_phase(7.1);
        sel = ~sel;
        zero = 1'b0;
        expect_ready("zero and sel dropped together");
        at_phase(9.97);
        sel = ~sel;
        #(0.05);
        zero = 1'b1;
        expect_ready("sel and zero on either side of a clock edge");
        zero_change("out of zero after sel and zero across an edge", 1'b0, 1.1);

        $display("case: zero pulses");
        zero_pulse("zero pulse of 0.3 ns between clock edges", 0.3, 3.0);
        zero_pulse("zero pulse of 0.3 ns across a clock edge", 0.3, 9.8);
        zero_pulse("zero pulse of 4 ns across a clock edge", 4.0, 8.0);
        zero_pulse("zero pulse of one clock", PERIOD, 2.0);
        zero_pulse("zero pulse of one clock from just before an edge", PERIOD, 9.93);
        zero_pulse("zero pulse of 15 ns", 1.5 * PERIOD, 4.0);
        zero_pulse("zero pulse of two clocks", 2.0 * PERIOD, 7.0);
        zero_change("zero for low pulses", 1'b1, 0.7);
        zero_pulse("zero low for 0.3 ns between clock edges", 0.3, 4.0);
        zero_pulse("zero low for 0.3 ns across a clock edge", 0.3, 9.8);
        zero_pulse("zero low for one clock", PERIOD, 6.0);
        zero_pulse("zero low for two clocks", 2.0 * PERIOD, 1.5);
        zero_change("out of zero after low pulses", 1'b0, 8.8);

        $display("case: pd during each step of a change into zero");
        for (i = 0; i <= 10; i++) pd_in_zero(i, 3.0);
        pd_in_zero(4, 0.0);

        $display("case: wake with zero high");
        at_phase(5.5);
        pd = 1'b1;
        zero = 1'b1;
        rises_before = zero_rises;
        #(PD_HOLD);
        at_phase(1.2);
        pd = 1'b0;
        expect_ready("wake in zero");
        $display("  wake in zero: zero_en %0.3f ns and ready %0.3f ns after pd fell", zero_rise - pd_fall,
                 ready_rise - pd_fall);
        if (zero_rises != rises_before + 1) fail("zero did not turn on once during a wake-up in zero");
        zero_change("out of zero after a wake-up", 1'b0, 3.9);
        #(50.0);
        both_paths.close();
        shunt_on_a.close();
        shunt_on_b.close();
        ready_path.close();
        clamped.close();
        sink_alone.close();
        unknown.close();
        not_a_number.close();
        zero_on_path.close();

        foreach (state_names[i])
            if (state_hits[i] == 0) fail($sformatf("pd never met the state '%s'", state_names[i]));

        total = failures;
        foreach (rule_failures[i]) total += rule_failures[i];
        $display("failures = %0d", total);
        $finish;
    end

    initial begin
        #(TIME_LIMIT_NS);
        $fatal(1, "abemux_logic_tb: simulated time limit of %0.0f ns reached", TIME_LIMIT_NS);
    end

endmodule
