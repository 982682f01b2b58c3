// Self-checking testbench of abemux_sequencer
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 10.0;
    localparam real TOLERANCE = 0.1;

    logic clk = 1'b0;
    logic rst = 1'b0;
    logic sel = 1'b0;
    logic zero = 1'b0;
    logic src_en_a, sink_en_a, shunt_a, src_en_b, sink_en_b, shunt_b, zero_en, ready;

    int failures = 0;
    int unknown_outputs = 0;
    bit reset_seen = 1'b0;

    localparam int ZERO_CYCLES = 5;

    abemux_sequencer #(.ZERO_CYCLES(ZERO_CYCLES)) dut (
        .clk(clk), .rst(rst), .sel(sel), .zero(zero),
        .src_en_a(src_en_a), .sink_en_a(sink_en_a), .shunt_a(shunt_a),
        .src_en_b(src_en_b), .sink_en_b(sink_en_b), .shunt_b(shunt_b),
        .zero_en(zero_en), .ready(ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // Output edge times
    realtime rst_fall = -1.0e9;
    realtime src_a_rise = -1.0e9, src_a_fall = -1.0e9, src_b_rise = -1.0e9, src_b_fall = -1.0e9;
    realtime sink_a_rise = -1.0e9, sink_b_rise = -1.0e9;
    realtime ready_rise = -1.0e9, ready_fall = -1.0e9;
    realtime shunt_a_rise = -1.0e9, shunt_b_rise = -1.0e9;
    realtime zero_rise = -1.0e9, zero_fall = -1.0e9;
    int output_events = 0;

    // A change of the requested state, pd ? none : zero ? zero : sel ? b : a. A sel change under zero is none.
    realtime request_change = -1.0e9, rst_rise = -1.0e9;
    logic [1:0] requested;
    assign requested = rst ? 2'd0 : zero ? 2'd3 : sel ? 2'd2 : 2'd1;

    always @(negedge rst) rst_fall = $realtime;
    always @(posedge rst) begin
        reset_seen = 1'b1;
        rst_rise = $realtime;
    end
    always @(requested) request_change = $realtime;
    always @(posedge ready) ready_rise = $realtime;
    always @(posedge shunt_a) shunt_a_rise = $realtime;
    always @(posedge shunt_b) shunt_b_rise = $realtime;
    always @(negedge ready) ready_fall = $realtime;
    always @(src_en_a, sink_en_a, shunt_a, src_en_b, sink_en_b, shunt_b, zero_en, ready) output_events++;

    // Source turn-on: the other path and zero off for a whole clock, and the bias given 40 ns after rst falls
    task automatic check_source_rise(input string name, input realtime other_fall, input logic other_src);
        if (other_src !== 1'b0)
            fail($sformatf("%s rose while the other path's source is on", name));
        else if ($realtime - other_fall < PERIOD - TOLERANCE)
            fail($sformatf("%s rose %0.3f ns after the other path's source fell, less than a clock",
                           name, $realtime - other_fall));
        if (zero_en !== 1'b0)
            fail($sformatf("%s rose while zero_en is on", name));
        else if ($realtime - zero_fall < PERIOD - TOLERANCE)
            fail($sformatf("%s rose %0.3f ns after zero_en fell, less than a clock", name, $realtime - zero_fall));
        if ($realtime - rst_fall < 40.0)
            fail($sformatf("%s rose %0.3f ns after rst fell, before the bias settles",
                           name, $realtime - rst_fall));
    endtask

    always @(posedge src_en_a) begin
        src_a_rise = $realtime;
        if (reset_seen) check_source_rise("src_en_a", src_b_fall, src_en_b);
    end
    always @(posedge src_en_b) begin
        src_b_rise = $realtime;
        if (reset_seen) check_source_rise("src_en_b", src_a_fall, src_en_a);
    end
    // Zero turn-on: both sources off for a whole clock, at the first edge after the synchronised release of rst
    // at the earliest
    always @(posedge zero_en) begin
        zero_rise = $realtime;
        if (reset_seen) begin
            if (src_en_a !== 1'b0 || src_en_b !== 1'b0)
                fail("zero_en rose while a source is on");
            else if ($realtime - src_a_fall < PERIOD - TOLERANCE || $realtime - src_b_fall < PERIOD - TOLERANCE)
                fail($sformatf("zero_en rose %0.3f ns after a source fell, less than a clock",
                               $realtime - ((src_a_fall > src_b_fall) ? src_a_fall : src_b_fall)));
            if ($realtime - rst_fall < 2.0 * PERIOD)
                fail($sformatf("zero_en rose %0.3f ns after rst fell, before its synchronised release",
                               $realtime - rst_fall));
        end
    end
    always @(negedge zero_en) zero_fall = $realtime;

    // Source turn-off only once its path is wholly on, or by rst
    always @(negedge src_en_a) begin
        src_a_fall = $realtime;
        if (reset_seen && !rst && sink_a_rise < src_a_rise)
            fail("src_en_a fell before its sink turned on");
    end
    always @(negedge src_en_b) begin
        src_b_fall = $realtime;
        if (reset_seen && !rst && sink_b_rise < src_b_rise)
            fail("src_en_b fell before its sink turned on");
    end

    // ready, once high, falls only together with a change of the requested state
    always @(negedge ready) if (reset_seen) begin
        #0.001;
        if ($realtime - request_change > 0.01 && $realtime - rst_rise > 0.01)
            fail($sformatf("ready fell %0.3f ns after the requested state last changed",
                           $realtime - 0.001 - request_change));
    end

    // and it falls in the same time step as every change of the requested state
    always @(requested) if (reset_seen) begin
        realtime changed;
        changed = $realtime;
        #0.001;
        if (ready === 1'b1 && ready_rise < changed)
            fail("ready still high after a change of the requested state");
    end

    // Sink turn-on exactly one clock after its source
    always @(posedge sink_en_a) begin
        sink_a_rise = $realtime;
        if (reset_seen && ($realtime - src_a_rise > PERIOD + TOLERANCE || $realtime - src_a_rise < PERIOD - TOLERANCE))
            fail($sformatf("sink_en_a rose %0.3f ns after src_en_a", $realtime - src_a_rise));
    end
    always @(posedge sink_en_b) begin
        sink_b_rise = $realtime;
        if (reset_seen && ($realtime - src_b_rise > PERIOD + TOLERANCE || $realtime - src_b_rise < PERIOD - TOLERANCE))
            fail($sformatf("sink_en_b rose %0.3f ns after src_en_b", $realtime - src_b_rise));
    end

    // Shunt turn-on a whole clock after its source fell, except by rst, which the power gate's interlock covers.
    // Shunt turn-off only together with its source's rise.
    task automatic check_shunt_rise(input string name, input realtime source_fall, input logic source);
        if (source !== 1'b0)
            fail($sformatf("%s rose while its source is on", name));
        else if (!rst && $realtime - source_fall < PERIOD - TOLERANCE)
            fail($sformatf("%s rose %0.3f ns after its source fell, less than a clock", name, $realtime - source_fall));
    endtask

    always @(posedge shunt_a) if (reset_seen) check_shunt_rise("shunt_a", src_a_fall, src_en_a);
    always @(posedge shunt_b) if (reset_seen) check_shunt_rise("shunt_b", src_b_fall, src_en_b);
    always @(negedge shunt_a) if (reset_seen) begin
        #0.001;
        if (src_en_a !== 1'b1 || $realtime - src_a_rise > 0.01) fail("shunt_a fell without the rise of src_en_a");
    end
    always @(negedge shunt_b) if (reset_seen) begin
        #0.001;
        if (src_en_b !== 1'b1 || $realtime - src_b_rise > 0.01) fail("shunt_b fell without the rise of src_en_b");
    end

    // Invariants
    task automatic check_invariants;
        logic [7:0] outputs;
        outputs = {src_en_a, sink_en_a, shunt_a, src_en_b, sink_en_b, shunt_b, zero_en, ready};
        if (!reset_seen) return;
        if ($isunknown(outputs)) begin
            unknown_outputs++;
            fail($sformatf("unknown output %b", outputs));
            return;
        end
        if (src_en_a && src_en_b) fail("both sources on");
        if (zero_en && (src_en_a || src_en_b)) fail("zero_en on with a source on");
        if (sink_en_a && !src_en_a) fail("sink_en_a on without src_en_a");
        if (sink_en_b && !src_en_b) fail("sink_en_b on without src_en_b");
        if (shunt_a && src_en_a) fail("shunt_a on with src_en_a");
        if (shunt_b && src_en_b) fail("shunt_b on with src_en_b");
        if (!shunt_a && !src_en_a && $realtime - src_a_fall > PERIOD + TOLERANCE)
            fail("shunt_a off with src_en_a off for more than a clock");
        if (!shunt_b && !src_en_b && $realtime - src_b_fall > PERIOD + TOLERANCE)
            fail("shunt_b off with src_en_b off for more than a clock");
        if (ready && !(zero ? (zero_en && !src_en_a && !src_en_b && shunt_a && shunt_b)
                            : sel ? (src_en_b && sink_en_b && !zero_en) : (src_en_a && sink_en_a && !zero_en)))
            fail($sformatf("ready high with zero %b, sel %b, zero_en %b and path a %b%b, b %b%b",
                           zero, sel, zero_en, src_en_a, sink_en_a, src_en_b, sink_en_b));
        if (ready && zero && $realtime - zero_rise < ZERO_CYCLES * PERIOD - TOLERANCE)
            fail($sformatf("ready high %0.3f ns after zero_en rose", $realtime - zero_rise));
        if (rst && (src_en_a || sink_en_a || src_en_b || sink_en_b || zero_en || ready || !shunt_a || !shunt_b))
            fail("outputs not in their reset state while rst is high");
    endtask

    // Each change is checked once the zero-delay logic has settled, and each cycle at the falling clock.
    always @(sel, zero, rst, src_en_a, sink_en_a, shunt_a, src_en_b, sink_en_b, shunt_b, zero_en, ready) begin
        #0.001;
        check_invariants();
    end
    always @(negedge clk) begin
        #0.001;
        check_invariants();
    end

    // Case helpers
    task automatic expect_on(input string name, input logic path_b);
        logic [7:0] expected, outputs;
        expected = path_b ? 8'b0011_1001 : 8'b1100_0101;
        outputs = {src_en_a, sink_en_a, shunt_a, src_en_b, sink_en_b, shunt_b, zero_en, ready};
        if (outputs !== expected)
            fail($sformatf("%s: outputs a %b b %b zero_en %b ready %b, expected path %s on and ready",
                           name, outputs[7:5], outputs[4:2], outputs[1], outputs[0], path_b ? "b" : "a"));
    endtask

    task automatic expect_zero(input string name);
        logic [7:0] outputs;
        outputs = {src_en_a, sink_en_a, shunt_a, src_en_b, sink_en_b, shunt_b, zero_en, ready};
        if (outputs !== 8'b0010_0111)
            fail($sformatf("%s: outputs a %b b %b zero_en %b ready %b, expected zero on and ready",
                           name, outputs[7:5], outputs[4:2], outputs[1], outputs[0]));
    endtask

    task automatic expect_off(input string name);
        if ({src_en_a, sink_en_a, shunt_a, src_en_b, sink_en_b, shunt_b, zero_en, ready} !== 8'b0010_0100)
            fail($sformatf("%s: outputs not in their reset state", name));
    endtask

    task automatic expect_between(input string name, input realtime value, input realtime low, input realtime high);
        if (value < low - TOLERANCE || value > high + TOLERANCE)
            fail($sformatf("%s: %0.3f ns, expected %0.1f to %0.1f ns", name, value, low, high));
        else
            $display("  %s: %0.3f ns", name, value);
    endtask

    // Wait for the next rising clock edge, then an offset into the cycle
    task automatic at_phase(input realtime offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic wake(input string name, input logic sel_level, input realtime phase);
        realtime released;
        at_phase(phase);
        rst = 1'b0;
        released = $realtime;
        #(100.0);
        expect_between({name, ": rst fall to source on"},
                       sel_level ? src_b_rise - released : src_a_rise - released, 40.0, 50.0);
        expect_between({name, ": rst fall to ready"}, ready_rise - released, 70.0, 80.0);
        if (sel_level && src_a_rise > released) fail({name, ": path a turned on during wake-up"});
        if (!sel_level && src_b_rise > released) fail({name, ": path b turned on during wake-up"});
        expect_on(name, sel_level);
    endtask

    task automatic changeover(input string name, input logic to_b, input realtime phase);
        realtime changed, old_fall, new_rise, new_sink_rise;
        at_phase(phase);
        sel = to_b;
        changed = $realtime;
        #0.001;
        if (ready !== 1'b0) fail({name, ": ready not masked at once by the sel pin"});
        #(100.0);
        old_fall = to_b ? src_a_fall : src_b_fall;
        new_rise = to_b ? src_b_rise : src_a_rise;
        new_sink_rise = to_b ? sink_b_rise : sink_a_rise;
        expect_between({name, ": sel to old source off"}, old_fall - changed, 20.0, 30.0);
        expect_between({name, ": old source off to new source on"}, new_rise - old_fall, PERIOD, PERIOD);
        expect_between({name, ": new sink on to ready"}, ready_rise - new_sink_rise, 2.0 * PERIOD, 2.0 * PERIOD);
        expect_between({name, ": old source off to old shunt on"}, (to_b ? shunt_a_rise : shunt_b_rise) - old_fall, PERIOD, PERIOD);
        expect_on(name, to_b);
    endtask

    task automatic pulse(input string name, input realtime width, input realtime phase);
        logic level;
        level = sel;
        at_phase(phase);
        sel = ~level;
        #(width);
        sel = level;
        #(150.0);
        expect_on(name, level);
    endtask


    // Into zero from the path that sel names
    task automatic zero_in(input string name, input realtime phase);
        realtime changed, old_fall;
        logic path_b;
        path_b = sel;
        at_phase(phase);
        zero = 1'b1;
        changed = $realtime;
        #0.001;
        if (ready !== 1'b0) fail({name, ": ready not masked at once by the zero pin"});
        #(120.0);
        old_fall = path_b ? src_b_fall : src_a_fall;
        expect_between({name, ": zero to old source off"}, old_fall - changed, 20.0, 30.0);
        expect_between({name, ": old source off to zero_en"}, zero_rise - old_fall, PERIOD, PERIOD);
        expect_between({name, ": zero_en to ready"}, ready_rise - zero_rise, ZERO_CYCLES * PERIOD,
                       ZERO_CYCLES * PERIOD);
        expect_between({name, ": old source off to old shunt on"},
                       (path_b ? shunt_b_rise : shunt_a_rise) - old_fall, PERIOD, PERIOD);
        expect_zero(name);
    endtask

    // Out of zero to the path that sel names
    task automatic zero_out(input string name, input realtime phase);
        realtime changed, new_rise;
        at_phase(phase);
        zero = 1'b0;
        changed = $realtime;
        #0.001;
        if (ready !== 1'b0) fail({name, ": ready not masked at once by the zero pin"});
        #(100.0);
        new_rise = sel ? src_b_rise : src_a_rise;
        expect_between({name, ": zero to zero_en off"}, zero_fall - changed, 20.0, 30.0);
        expect_between({name, ": zero_en off to new source on"}, new_rise - zero_fall, PERIOD, PERIOD);
        expect_between({name, ": new source on to ready"}, ready_rise - new_rise, 3.0 * PERIOD, 3.0 * PERIOD);
        expect_on(name, sel);
    endtask

    // A pulse of zero to level and back, from a ready path (level 1) or from ready zero (level 0)
    task automatic zero_pulse(input string name, input logic level, input realtime width, input realtime phase);
        at_phase(phase);
        zero = level;
        #(width);
        zero = ~level;
        #(200.0);
        if (level) expect_on(name, sel);
        else expect_zero(name);
    endtask

    // Cases
    int events_before, i;
    realtime phases[9] = '{0.0, 1.3, 2.7, 4.1, 5.0, 6.4, 7.8, 9.2, 9.95};

    initial begin
        $display("case: reset with sel high");
        sel = 1'b1;
        #1.0;
        rst = 1'b1;
        #1.0;
        expect_off("reset");
        #(50.0);
        expect_off("reset held");

        $display("case: wake with sel high");
        wake("wake with sel high", 1'b1, 0.3);

        $display("case: select a");
        changeover("select a", 1'b0, 2.7);

        $display("case: ten idle cycles, then b");
        #(0.1);
        events_before = output_events;
        repeat (10) @(posedge clk);
        if (output_events != events_before) fail("outputs moved during idle cycles");
        expect_on("idle", 1'b0);
        changeover("b after idle", 1'b1, 9.6);

        $display("case: sel 0-1-0 during a changeover from b to a");
        at_phase(4.0);
        sel = 1'b0;
        @(negedge src_en_b);
        #(3.0);
        sel = 1'b1;
        #(PERIOD);
        sel = 1'b0;
        #(200.0);
        expect_on("sel 0-1-0 from b", 1'b0);

        $display("case: sel 1-0-1 during a changeover from a to b");
        at_phase(6.0);
        sel = 1'b1;
        @(posedge src_en_b);
        #(2.0);
        sel = 1'b0;
        #(1.5 * PERIOD);
        sel = 1'b1;
        #(200.0);
        expect_on("sel 1-0-1 from a", 1'b1);

        $display("case: sel pulses under one clock, of one and of two clocks");
        pulse("one-clock pulse on b", PERIOD, 1.0);
        pulse("two-clock pulse on b", 2.0 * PERIOD, 8.0);
        pulse("short pulse on b across an edge", 0.3 * PERIOD, 8.5);
        pulse("short pulse on b between edges", 0.3 * PERIOD, 3.0);
        pulse("1.5-clock pulse on b", 1.5 * PERIOD, 2.0);
        changeover("select a for pulses", 1'b0, 5.0);
        pulse("one-clock pulse on a", PERIOD, 9.0);
        pulse("two-clock pulse on a", 2.0 * PERIOD, 0.5);
        pulse("short pulse on a", 0.4 * PERIOD, 4.5);
        pulse("short pulse on a across an edge", 0.2 * PERIOD, 9.0);

        $display("case: pd during the off clock of a changeover");
        at_phase(3.0);
        sel = 1'b1;
        @(negedge src_en_a);
        #(4.0);
        rst = 1'b1;
        #0.001;
        expect_off("rst in the off clock");
        #(40.0);
        expect_off("rst held after the off clock");
        wake("wake after the off clock", 1'b1, 9.8);

        $display("case: pd while the new path turns on");
        at_phase(3.0);
        sel = 1'b0;
        @(posedge src_en_a);
        #(2.0);
        rst = 1'b1;
        #0.001;
        expect_off("rst while a turns on");
        #(40.0);
        wake("wake after a turn-on", 1'b0, 5.0);

        $display("case: sel high through power-down, wake on b");
        at_phase(1.0);
        rst = 1'b1;
        sel = 1'b1;
        #(60.0);
        wake("wake on b after power-down on a", 1'b1, 0.1);


        $display("case: zero raised and dropped at every phase of the clock");
        foreach (phases[i]) begin
            zero_in($sformatf("zero raised %0.2f ns after an edge on %s", phases[i], sel ? "b" : "a"), phases[i]);
            zero_out($sformatf("zero dropped %0.2f ns after an edge to %s", phases[i], sel ? "b" : "a"),
                     phases[(i + 3) % 9]);
            if (i % 3 == 2) changeover($sformatf("changeover after zero %0d", i), !sel, phases[i]);
        end

        $display("case: sel changed during zero");
        zero_in("zero for sel changes", 4.4);
        for (i = 0; i < 4; i++) begin
            at_phase(phases[2 * i]);
            sel = ~sel;
            #(3.0 * PERIOD);
            if (ready !== 1'b1) fail("ready fell on a sel change during zero");
        end
        at_phase(9.9);
        sel = ~sel;
        #(0.3);
        sel = ~sel;
        #(50.0);
        expect_zero("sel changed during zero");
        zero_out("zero dropped after sel changes", 6.6);

        $display("case: zero and sel changed in the same clock");
        at_phase(3.3);
        sel = ~sel;
        zero = 1'b1;
        #(120.0);
        expect_zero("zero and sel raised together");
        at_phase(7.1);
        sel = ~sel;
        zero = 1'b0;
        #(100.0);
        expect_on("zero and sel dropped together", sel);
        at_phase(5.0);
        zero = 1'b1;
        #(0.4);
        sel = ~sel;
        #(120.0);
        expect_zero("zero then sel in one clock");
        at_phase(9.8);
        zero = 1'b0;
        at_phase(0.5);
        sel = ~sel;
        #(100.0);
        expect_on("zero dropped and sel changed a clock apart", sel);
        at_phase(9.97);
        sel = ~sel;
        #(0.05);
        zero = 1'b1;
        #(150.0);
        expect_zero("sel and zero on either side of an edge");
        zero_out("zero dropped after sel across an edge", 2.0);

        $display("case: zero pulses under one clock, of one and of two clocks");
        zero_pulse("zero pulse of 0.3 ns between edges", 1'b1, 0.3, 3.0);
        zero_pulse("zero pulse of 0.3 ns across an edge", 1'b1, 0.3, 9.8);
        zero_pulse("zero pulse of 4 ns across an edge", 1'b1, 4.0, 8.0);
        zero_pulse("zero pulse of one clock", 1'b1, PERIOD, 2.0);
        zero_pulse("zero pulse of one clock from just before an edge", 1'b1, PERIOD, 9.95);
        zero_pulse("zero pulse of 15 ns", 1'b1, 1.5 * PERIOD, 4.0);
        zero_pulse("zero pulse of two clocks", 1'b1, 2.0 * PERIOD, 7.0);
        zero_in("zero for low pulses", 1.0);
        zero_pulse("zero low for 0.3 ns between edges", 1'b0, 0.3, 4.0);
        zero_pulse("zero low for 0.3 ns across an edge", 1'b0, 0.3, 9.8);
        zero_pulse("zero low for one clock", 1'b0, PERIOD, 6.0);
        zero_pulse("zero low for two clocks", 1'b0, 2.0 * PERIOD, 1.5);

        $display("case: pd during zero");
        at_phase(3.0);
        rst = 1'b1;
        #0.001;
        expect_off("rst with zero ready");
        #(40.0);
        expect_off("rst held in zero");

        $display("case: wake with zero high");
        at_phase(2.5);
        rst = 1'b0;
        begin
            realtime released;
            released = $realtime;
            #(100.0);
            expect_between("wake with zero: rst fall to zero_en", zero_rise - released, 20.0, 30.0);
            expect_between("wake with zero: rst fall to ready", ready_rise - released,
                           20.0 + ZERO_CYCLES * PERIOD, 30.0 + ZERO_CYCLES * PERIOD);
            expect_zero("wake with zero");
        end

        $display("case: pd while zero turns on, and zero dropped before the wake count ends");
        zero_out("zero dropped before pd", 1.0);
        at_phase(1.0);
        zero = 1'b1;
        @(posedge zero_en);
        #(3.0);
        rst = 1'b1;
        #0.001;
        expect_off("rst while zero turns on");
        #(40.0);
        at_phase(6.0);
        rst = 1'b0;
        @(posedge zero_en);
        #(1.0);
        zero = 1'b0;
        #(100.0);
        // zero_en falls three edges after the pin, after the wake count, and the path follows one clock later.
        expect_between("zero dropped at once after a wake: rst fall to source on",
                       (sel ? src_b_rise : src_a_rise) - rst_fall, 60.0, 70.0);
        expect_between("zero dropped at once after a wake: zero_en off to source on",
                       (sel ? src_b_rise : src_a_rise) - zero_fall, PERIOD, PERIOD);
        expect_on("path after a short zero at wake-up", sel);

        $display("case: pd during the dead clock into zero");
        at_phase(3.5);
        zero = 1'b1;
        @(negedge src_en_a or negedge src_en_b);
        #(5.0);
        rst = 1'b1;
        #0.001;
        expect_off("rst in the dead clock into zero");
        #(40.0);
        at_phase(4.0);
        zero = 1'b0;
        wake("wake after zero", sel, 7.0);
        #(50.0);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0) $fatal(1, "sequencer_tb: %0d failures", failures);
        $finish;
    end

    // A wait for an edge that never comes stops the run here.
    initial begin
        #(20000.0);
        $fatal(1, "sequencer_tb: simulated time limit reached");
    end

endmodule
