// Real-number model of the Abemux macro, with the pins of spice/abemux.spice and its analog pins as reals.
// Each analog input is the open-circuit voltage of a sensor behind the specification's 50 ohm source, and
// each output side drives its 1 pF load. The sequencer is its own RTL, the power gate's clamps are logic, the
// four T-switch sides are RC ladders and the zero block is three resistors to a Thevenin zero node, integrated on
// a fixed time step from the parameters of one corner, which scripts/model_fit.py fits to transistor runs.
`timescale 1ns / 1fs

module abemux_model #(
    // +model_parameters=FILE overrides this at run time.
    parameter string PARAMETERS = "model/corners/tt.txt",
    parameter real   STEP_NS    = 0.002
) (
    input  real  inp_a,
    input  real  inn_a,
    input  real  inp_b,
    input  real  inn_b,
    output real  outp,
    output real  outn,
    input  logic sel,
    input  logic zero,
    input  logic pd,
    input  logic clk,
    output logic ready,
    input  real  ibias,
    input  real  vdd,
    input  real  avdd,
    input  real  vss
);

    localparam int  SIDES   = 4;  // A p, A n, B p, B n
    localparam real RON_MID = 0.45;

    // Parameters of one corner
    // The p and n sides of a path are drawn apart, so each has its own capacitances and gate tracking. Path B
    // takes path A's values.
    real ron_c0, ron_c1, ron_c2, ron_c3;  // series pair Ron(v) = c0 + c1 x + c2 x^2 + c3 x^3, x = v - 0.45 V
    real ron_share;                       // S1's part of the pair, S2 has the rest
    real source_ohm;                      // sensor source resistance
    real node_farad[4];                   // to ground at 0.45 V: input pin p and n (sinks and S1 included),
                                          // then midpoint p and n (shunt and second sink included)
    real node_shape[8];                   // change with the level, as in capacitance(), input then midpoint
    real load_farad;                      // output to ground, the load included
    real tracking_gain[2];                // gate transfer lost above the slow pole, p and n
    real tracking_gain_fast[2];           // and the part lost above the fast pole
    real tracking_pole_hz, tracking_pole_fast_hz;
    real overdrive_v;                     // switch overdrive at the stack current
    real shunt_ohm;                       // midpoint shunt
    real stack_current_a;                 // both stacks of a side, into its sensor with the sinks off
    real source_wake_ns;                  // pd release to the source bias settled
    real sink_wake_ns;                    // pd release to the sink bias settled
    real turn_on_ns;                      // source enable to switch conducting
    real turn_off_ns;                     // source disable to switch open
    real shunt_ns;                        // source disable to shunt allowed
    real vdd_min, avdd_min, ibias_min;    // supplies and reference below which the bias is off
    real zero_v, node_ohm;                // zero node's open-circuit level and its Thevenin resistance
    real side_ohm;                        // switch from each output to the zero node
    real join_ohm;                        // switch between the outputs
    real output_tau_ns;                   // slowest output time constant, derived for benches

    // Parameter file
    // Lines are "name value", and # starts a comment line. A missing, repeated, unknown or unread name stops
    // the run.
    string file_name;
    string given_names[$];
    real   given_values[$];
    int    given_taken[$];

    function automatic real take(input string name);
        for (int i = 0; i < given_names.size(); i++)
            if (given_names[i] == name) begin
                given_taken[i] = 1;
                return given_values[i];
            end
        $fatal(1, "abemux_model: %s lacks the parameter %s", file_name, name);
        return 0.0;
    endfunction

    initial begin : read_parameters
        string  line, name;
        real    value;
        integer file, count;
        file_name = PARAMETERS;
        void'($value$plusargs("model_parameters=%s", file_name));
        file = $fopen(file_name, "r");
        if (file == 0) $fatal(1, "abemux_model: cannot open %s", file_name);
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n") continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2) $fatal(1, "abemux_model: unread line in %s: %s", file_name, line);
            foreach (given_names[i])
                if (given_names[i] == name) $fatal(1, "abemux_model: %s is given twice in %s", name, file_name);
            given_names.push_back(name);
            given_values.push_back(value);
            given_taken.push_back(0);
        end
        $fclose(file);

        ron_c0 = take("ron_c0");
        ron_c1 = take("ron_c1");
        ron_c2 = take("ron_c2");
        ron_c3 = take("ron_c3");
        ron_share = take("ron_share");
        source_ohm = take("source_ohm");
        node_farad = '{take("input_farad_p"), take("input_farad_n"), take("midpoint_farad_p"), take("midpoint_farad_n")};
        node_shape = '{take("input_farad_slope"), take("input_farad_curvature"), take("input_farad_tail"), take("input_tail_v"),
                       take("midpoint_farad_slope"), take("midpoint_farad_curvature"), take("midpoint_farad_tail"),
                       take("midpoint_tail_v")};
        load_farad = take("load_farad");
        tracking_gain = '{take("tracking_gain_p"), take("tracking_gain_n")};
        tracking_gain_fast = '{take("tracking_gain_fast_p"), take("tracking_gain_fast_n")};
        tracking_pole_hz = take("tracking_pole_hz");
        tracking_pole_fast_hz = take("tracking_pole_fast_hz");
        overdrive_v = take("overdrive_v");
        shunt_ohm = take("shunt_ohm");
        stack_current_a = take("stack_current_a");
        source_wake_ns = take("source_wake_ns");
        sink_wake_ns = take("sink_wake_ns");
        turn_on_ns = take("turn_on_ns");
        turn_off_ns = take("turn_off_ns");
        shunt_ns = take("shunt_ns");
        vdd_min = take("vdd_min");
        avdd_min = take("avdd_min");
        ibias_min = take("ibias_min");
        zero_v = take("zero_v");
        node_ohm = take("node_ohm");
        side_ohm = take("side_ohm");
        join_ohm = take("join_ohm");
        foreach (given_names[i])
            if (!given_taken[i]) $fatal(1, "abemux_model: unknown parameter %s in %s", given_names[i], file_name);

        if (source_ohm <= 0 || load_farad <= 0 || overdrive_v <= 0 || shunt_ohm <= 0 || ron_share <= 0 || ron_share >= 1 ||
            node_shape[3] <= 0 || node_shape[7] <= 0 || node_ohm <= 0 || side_ohm <= 0 || join_ohm <= 0)
            $fatal(1, "abemux_model: a resistance, the load, the share or the overdrive in %s is out of range", file_name);
        for (int level = 0; level <= 10; level++)
            for (int side = 0; side < 2; side++)
                if (capacitance(0, side, 0.2 + 0.05 * level) <= 0 || capacitance(1, side, 0.2 + 0.05 * level) <= 0)
                    $fatal(1, "abemux_model: a capacitance of %s is not positive at %0.2f V", file_name, 0.2 + 0.05 * level);

        // Slowest output time constant over 0.2 to 0.7 V, as the Elmore sum of the ladder
        output_tau_ns = 0.0;
        for (int level = 0; level <= 50; level++)
            for (int side = 0; side < 2; side++) begin
                real at, input_c, mid_c, tau;
                at = 0.2 + 0.01 * level;
                input_c = capacitance(0, side, at);
                mid_c = capacitance(1, side, at);
                tau = source_ohm * (input_c + mid_c + load_farad) + ron_share * ron(at) * (mid_c + load_farad) +
                      (1.0 - ron_share) * ron(at) * load_farad;
                if (tau * 1e9 > output_tau_ns) output_tau_ns = tau * 1e9;
            end
    end

    // The capacitance of a pin (node 0) or midpoint (node 1) is its value at 0.45 V, a junction's slope and
    // curvature, and a tail that rises toward 0.2 V, where the self-cascode sinks leave saturation. The shape
    // holds slope, curvature, tail and the tail's width in volts. Outside 0.2 to 0.7 V a capacitance keeps its
    // value at the nearer end.
    function automatic real capacitance(input integer node, input integer side, input real level);
        real clamped, x, slope, curvature, tail, width;
        clamped = (level < 0.2) ? 0.2 : (level > 0.7) ? 0.7 : level;
        x = clamped - RON_MID;
        slope = node_shape[4 * node];
        curvature = node_shape[4 * node + 1];
        tail = node_shape[4 * node + 2];
        width = node_shape[4 * node + 3];
        return node_farad[2 * node + side % 2] + x * (slope + x * curvature) +
               tail * ($exp(-(clamped - 0.2) / width) - $exp(-(RON_MID - 0.2) / width));
    endfunction

    // Sequencer and power gate
    // Under pd the sequencer's rail is off and the clamps hold every control in its off state.
    logic src_en_a_seq, sink_en_a_seq, shunt_a_seq, src_en_b_seq, sink_en_b_seq, shunt_b_seq, zero_en_seq, ready_seq;
    logic src_en_a, sink_en_a, shunt_a, src_en_b, sink_en_b, shunt_b, zero_en;

    abemux_sequencer sequencer (
        .clk(clk), .rst(pd), .sel(sel), .zero(zero),
        .src_en_a(src_en_a_seq), .sink_en_a(sink_en_a_seq), .shunt_a(shunt_a_seq),
        .src_en_b(src_en_b_seq), .sink_en_b(sink_en_b_seq), .shunt_b(shunt_b_seq),
        .zero_en(zero_en_seq), .ready(ready_seq)
    );

    assign src_en_a  = pd ? 1'b0 : src_en_a_seq;
    assign sink_en_a = pd ? 1'b0 : sink_en_a_seq;
    assign shunt_a   = pd ? 1'b1 : shunt_a_seq;
    assign src_en_b  = pd ? 1'b0 : src_en_b_seq;
    assign sink_en_b = pd ? 1'b0 : sink_en_b_seq;
    assign shunt_b   = pd ? 1'b1 : shunt_b_seq;
    assign zero_en   = pd ? 1'b0 : zero_en_seq;
    assign ready     = pd ? 1'b0 : ready_seq;

    // Bias
    // The source bias counts as settled source_wake_ns after pd falls and the sink bias sink_wake_ns after it,
    // while the supplies and the reference stay up. A source or sink turned on earlier gives no current yet.
    logic supplied, bias_on, sink_bias_on;
    assign supplied = (vdd - vss >= vdd_min) && (avdd - vss >= avdd_min) && (ibias >= ibias_min);

    abemux_model_delay bias (.request(!pd && supplied), .rise_ns(source_wake_ns), .fall_ns(0.0), .state(bias_on));
    abemux_model_delay sink_bias (.request(!pd && supplied), .rise_ns(sink_wake_ns), .fall_ns(0.0), .state(sink_bias_on));

    // Switch and shunt states
    // A path conducts turn_on_ns after its source and the bias are both on, and opens turn_off_ns after either
    // goes off. Each gate driver holds its shunt off until a copy of the gate discharge has run for shunt_ns from
    // the fall of its source enable, so a shunt conducts once it is asked for and that wait is over, and it opens
    // at once.
    logic path_on_a, path_on_b, shunting_a, shunting_b, emptied_a, emptied_b;

    abemux_model_delay path_a (.request(src_en_a && bias_on), .rise_ns(turn_on_ns), .fall_ns(turn_off_ns), .state(path_on_a));
    abemux_model_delay path_b (.request(src_en_b && bias_on), .rise_ns(turn_on_ns), .fall_ns(turn_off_ns), .state(path_on_b));
    abemux_model_delay interlock_a (.request(!src_en_a), .rise_ns(shunt_ns), .fall_ns(0.0), .state(emptied_a));
    abemux_model_delay interlock_b (.request(!src_en_b), .rise_ns(shunt_ns), .fall_ns(0.0), .state(emptied_b));

    assign shunting_a = shunt_a && emptied_a;
    assign shunting_b = shunt_b && emptied_b;

    // Zero switches
    // They close only while zero_en and both shunt drives are high, so they never overlap a path whose series
    // gates are still discharging. The zero node comes on with zero_en alone, and the model takes it as settled
    // by the time they close.
    logic zeroing;
    assign zeroing = zero_en && shunting_a && shunting_b;

    // Series resistance
    // Outside 0.2 to 0.7 V it keeps its value at the nearer end.
    function automatic real ron(input real level);
        real x;
        x = ((level < 0.2) ? 0.2 : (level > 0.7) ? 0.7 : level) - RON_MID;
        return ron_c0 + x * (ron_c1 + x * (ron_c2 + x * ron_c3));
    endfunction

    // A gate that lags its switch's source lowers the overdrive, and Ron rises with it. The overdrive is kept
    // above 50 mV, where the switch would be nearly off anyway.
    function automatic real lagging(input real resistance, input real lag);
        real left;
        left = overdrive_v - lag;
        return resistance * overdrive_v / ((left > 0.05) ? left : 0.05);
    endfunction

    // Integration
    // Each side is its sensor's source resistance into the input pin, S1, the midpoint with its shunt, and S2
    // into the output, with a capacitance to ground at each of the three nodes. The pin and midpoint
    // capacitances follow their node's level through the sinks' junctions. We integrate by backward Euler, which
    // stays stable at the 20 ps steps of benches that only need settled levels. At the default 2 ps it reads a
    // plain ladder's bandwidth 0.8% low. Each side reduces to a Norton source at its output, so both paths of an
    // output are solved together, and the midpoint and pin follow. Ron and the capacitances are taken at the
    // levels of the step before.
    // In zero mode each output also reaches the zero node through its side switch, and the outputs are joined.
    // The zero node is a Thevenin source, so after it is folded in, each output sees its own Norton source plus
    // the other output, and the pair is solved together. Outside zero mode each output is still solved alone,
    // so that the paths' outputs keep every digit of the plain division.
    // Each series gate follows its switch's source through two tracking poles. The part of the gate's swing
    // that a pole has not passed yet lowers the overdrive and so raises Ron, which is the model's distortion
    // at high frequency.
    real source[SIDES], pin[SIDES], mid[SIDES];
    real slow_pin[SIDES], fast_pin[SIDES], slow_mid[SIDES], fast_mid[SIDES];
    real pin_offset[SIDES], pin_slope[SIDES], mid_offset[SIDES], mid_slope[SIDES];
    real output_level[2], numerator[2], denominator[2];
    real node_conductance, side_conductance, join_conductance, node_sum, own, mutual, drive, pair;
    real step_s, slow_step, fast_step, source_conductance, pin_conductance, mid_conductance, load_conductance;
    real first, second, shunt, inject, history_pin, history_mid, pin_sum, mid_sum;
    logic on[SIDES], shunting[SIDES], sinking[SIDES], sourcing[SIDES];
    integer side, out;

    initial begin
        for (side = 0; side < SIDES; side++) begin
            pin[side] = 0.0;
            mid[side] = 0.0;
            slow_pin[side] = 0.0;
            fast_pin[side] = 0.0;
            slow_mid[side] = 0.0;
            fast_mid[side] = 0.0;
        end
        output_level[0] = 0.0;
        output_level[1] = 0.0;
    end

    function automatic real pole_step(input real hertz);
        return (hertz > 0.0) ? 1.0 - $exp(-2.0 * 3.141592653589793 * hertz * step_s) : 1.0;
    endfunction

    function automatic real lag_of(input integer side, input real level, input real slow, input real fast);
        return tracking_gain[side % 2] * (level - slow) + tracking_gain_fast[side % 2] * (level - fast);
    endfunction

    always #(STEP_NS) begin
        source = '{inp_a, inn_a, inp_b, inn_b};
        on = '{path_on_a, path_on_a, path_on_b, path_on_b};
        shunting = '{shunting_a, shunting_a, shunting_b, shunting_b};
        sourcing = '{src_en_a & bias_on, src_en_a & bias_on, src_en_b & bias_on, src_en_b & bias_on};
        sinking = '{sink_en_a & sink_bias_on, sink_en_a & sink_bias_on, sink_en_b & sink_bias_on, sink_en_b & sink_bias_on};
        step_s = STEP_NS * 1e-9;
        slow_step = pole_step(tracking_pole_hz);
        fast_step = pole_step(tracking_pole_fast_hz);
        source_conductance = 1.0 / source_ohm;
        load_conductance = load_farad / step_s;

        for (out = 0; out < 2; out++) begin
            numerator[out] = load_conductance * output_level[out];
            denominator[out] = load_conductance;
            for (side = out; side < SIDES; side += 2) begin
                // An unbalanced stack puts its current into the sensor.
                inject = stack_current_a * ((sourcing[side] ? 1.0 : 0.0) - (sinking[side] ? 1.0 : 0.0));
                first = on[side] ? 1.0 / lagging(ron_share * ron(pin[side]), lag_of(side, pin[side], slow_pin[side], fast_pin[side])) : 0.0;
                second = on[side] ? 1.0 / lagging((1.0 - ron_share) * ron(mid[side]), lag_of(side, mid[side], slow_mid[side], fast_mid[side])) : 0.0;
                shunt = shunting[side] ? 1.0 / shunt_ohm : 0.0;
                pin_conductance = capacitance(0, side, pin[side]) / step_s;
                mid_conductance = capacitance(1, side, mid[side]) / step_s;
                history_pin = pin_conductance * pin[side];
                history_mid = mid_conductance * mid[side];

                // Pin, then midpoint, each as a level plus a slope on the next node
                pin_sum = source_conductance + pin_conductance + first;
                pin_offset[side] = (source_conductance * source[side] + history_pin + inject) / pin_sum;
                pin_slope[side] = first / pin_sum;
                mid_sum = first * (1.0 - pin_slope[side]) + mid_conductance + shunt + second;
                mid_offset[side] = (history_mid + first * pin_offset[side]) / mid_sum;
                mid_slope[side] = second / mid_sum;

                numerator[out] += second * mid_offset[side];
                denominator[out] += second * (1.0 - mid_slope[side]);
            end
        end

        // Outputs
        if (zeroing) begin
            node_conductance = 1.0 / node_ohm;
            side_conductance = 1.0 / side_ohm;
            join_conductance = 1.0 / join_ohm;
            node_sum = node_conductance + 2.0 * side_conductance;
            own = side_conductance * (node_conductance + side_conductance) / node_sum + join_conductance;
            mutual = side_conductance * side_conductance / node_sum + join_conductance;
            drive = side_conductance * node_conductance / node_sum * zero_v;
            pair = (denominator[0] + own) * (denominator[1] + own) - mutual * mutual;
            output_level[0] = ((numerator[0] + drive) * (denominator[1] + own) + mutual * (numerator[1] + drive)) / pair;
            output_level[1] = ((numerator[1] + drive) * (denominator[0] + own) + mutual * (numerator[0] + drive)) / pair;
        end else begin
            output_level[0] = numerator[0] / denominator[0];
            output_level[1] = numerator[1] / denominator[1];
        end

        for (out = 0; out < 2; out++) begin
            for (side = out; side < SIDES; side += 2) begin
                mid[side] = mid_offset[side] + mid_slope[side] * output_level[out];
                pin[side] = pin_offset[side] + pin_slope[side] * mid[side];
                slow_pin[side] += (pin[side] - slow_pin[side]) * slow_step;
                fast_pin[side] += (pin[side] - fast_pin[side]) * fast_step;
                slow_mid[side] += (mid[side] - slow_mid[side]) * slow_step;
                fast_mid[side] += (mid[side] - fast_mid[side]) * fast_step;
            end
        end
        outp = output_level[0];
        outn = output_level[1];
    end

endmodule

// A state that follows its request after a rise or fall delay. A request that changes again within the delay
// cancels the change, as a gate that never finished charging or discharging.
module abemux_model_delay (
    input  logic request,
    input  real  rise_ns,
    input  real  fall_ns,
    output logic state
);
    integer token = 0;

    initial state = 1'b0;

    task automatic settle(input integer mine, input logic level, input real delay);
        #(delay);
        if (mine == token) state = level;
    endtask

    always @(request) begin
        token++;
        fork
            settle(token, request, request ? rise_ns : fall_ns);
        join_none
    end
endmodule
