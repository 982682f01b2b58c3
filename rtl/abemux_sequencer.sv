// Power-up, path and zero sequencing of the Abemux switch paths.
// The requested state is zero when the synchronised zero is high, else the path that the synchronised sel names,
// and rst (the pd pin) turns everything off. Every change turns the outgoing state off at one clock edge, passes
// one clock with nothing on, and turns the state requested at the next edge on, so a zero and a sel written in
// the same clock give one change. A path waits for the wake count after the release of rst and turns on with
// its shunt off and sources on, sinks one clock later, ready two clocks after that. Zero needs no bias and turns
// on at the first edge after the release, with ready ZERO_CYCLES clocks later. ready is masked straight from the
// pins and from the first synchroniser stages, so it falls at once on a change of the requested state and stays
// low while that change is still on its way to the state logic.
// A path's shunt is asked for one clock after its source goes off, so both are asked for in zero mode, and rst
// asks for both at once. Each gate driver then holds its shunt off until a copy of its gate discharge is done,
// which at slow corners takes about two clocks (20.7 ns at slow_hot in the deselect bench).

module abemux_sequencer #(
    // Clocks from the synchronised release of rst to sources on. Three keep the sources off for 40 ns after
    // rst falls, whatever its phase against clk, so the bias lines have settled.
    parameter int WAKE_CYCLES = 3,
    // Clocks from the edge that raises zero_en to the rise of ready in zero mode
    parameter int ZERO_CYCLES = 5
) (
    input  logic clk,
    input  logic rst,
    input  logic sel,
    input  logic zero,
    output logic src_en_a,
    output logic sink_en_a,
    output logic shunt_a,
    output logic src_en_b,
    output logic sink_en_b,
    output logic shunt_b,
    output logic zero_en,
    output logic ready
);

    localparam int COUNT_WIDTH = (WAKE_CYCLES > 2) ? $clog2(WAKE_CYCLES) : 1;
    localparam logic [COUNT_WIDTH-1:0] COUNT_LAST = COUNT_WIDTH'(WAKE_CYCLES - 1);

    // A path is ready two clocks after its sinks, and zero ZERO_CYCLES clocks after zero_en.
    localparam int PATH_SETTLE = 1;
    localparam int ZERO_SETTLE = (ZERO_CYCLES > 1) ? ZERO_CYCLES - 1 : 0;
    localparam int SETTLE_MOST = (ZERO_SETTLE > PATH_SETTLE) ? ZERO_SETTLE : PATH_SETTLE;
    localparam int SETTLE_WIDTH = $clog2(SETTLE_MOST + 1);

    logic                    release_meta, released;
    logic                    sel_meta, sel_sync;
    logic                    zero_meta, zero_sync;
    logic [COUNT_WIDTH-1:0]  count;
    logic [SETTLE_WIDTH-1:0] settle;
    logic                    ready_q;

    logic want_a, want_b, on_a, on_b, change, idle, wake_done, holding, settled;
    logic src_next_a, src_next_b, zero_next, pin_state_on, meta_state_on;

    // Reset release synchroniser
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            release_meta <= 1'b0;
            released     <= 1'b0;
        end else begin
            release_meta <= 1'b1;
            released     <= release_meta;
        end
    end

    // sel and zero synchronisers
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            sel_meta  <= 1'b0;
            sel_sync  <= 1'b0;
            zero_meta <= 1'b0;
            zero_sync <= 1'b0;
        end else begin
            sel_meta  <= sel;
            sel_sync  <= sel_meta;
            zero_meta <= zero;
            zero_sync <= zero_meta;
        end
    end

    assign want_a    = ~zero_sync & ~sel_sync;
    assign want_b    = ~zero_sync & sel_sync;
    assign on_a      = src_en_a & sink_en_a;
    assign on_b      = src_en_b & sink_en_b;
    assign change    = (on_a & ~want_a) | (on_b & ~want_b) | (zero_en & ~zero_sync);
    assign idle      = ~src_en_a & ~src_en_b & ~zero_en;
    assign wake_done = released & (count == COUNT_LAST);

    // Next state
    // A path leaves only once its sinks are on, and zero at any edge. The state after the dead clock is chosen
    // from the requests at that edge.
    assign src_next_a = (idle & wake_done & want_a) | (src_en_a & ~change);
    assign src_next_b = (idle & wake_done & want_b) | (src_en_b & ~change);
    assign zero_next  = (idle & released & zero_sync) | (zero_en & ~change);

    // sel_meta and zero_meta reach only ready and its flip-flops, never a path or zero control, so a first stage
    // caught in the middle of an edge can at worst delay or shorten a rise of ready.
    assign holding = (on_a & want_a & ~sel_meta & ~zero_meta) | (on_b & want_b & sel_meta & ~zero_meta) |
                     (zero_en & zero_sync & zero_meta);

    // Wake count
    // The count runs from the release of rst whatever the state and saturates, so a path that follows zero or
    // a changeover waits only for what is left of the bias's wake time.
    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            count <= '0;
        else if (released && count != COUNT_LAST)
            count <= count + 1'b1;
    end

    // Settle count
    // It restarts whenever holding falls, and saturates.
    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            settle <= '0;
        else if (!holding)
            settle <= '0;
        else if (settle != SETTLE_WIDTH'(SETTLE_MOST))
            settle <= settle + 1'b1;
    end

    assign settled = zero_en ? (settle >= SETTLE_WIDTH'(ZERO_SETTLE)) : (settle >= SETTLE_WIDTH'(PATH_SETTLE));

    // Path enables, zero enable, shunts and ready
    // A shunt falls on the edge that raises its source, and rises one clock after the source fell.
    // ready waits two clocks after the sinks. Each path's sink gate line is kicked as the path turns on and
    // settles through its 5 kohm resistor with a time constant of about 12 ns, and with one clock the outputs
    // were still 2.4 to 2.6 mV from their sources at slow_cold.
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            src_en_a  <= 1'b0;
            src_en_b  <= 1'b0;
            sink_en_a <= 1'b0;
            sink_en_b <= 1'b0;
            shunt_a   <= 1'b1;
            shunt_b   <= 1'b1;
            zero_en   <= 1'b0;
            ready_q   <= 1'b0;
        end else begin
            src_en_a  <= src_next_a;
            src_en_b  <= src_next_b;
            sink_en_a <= src_en_a & ~change;
            sink_en_b <= src_en_b & ~change;
            shunt_a   <= ~src_en_a & ~src_next_a;
            shunt_b   <= ~src_en_b & ~src_next_b;
            zero_en   <= zero_next;
            ready_q   <= holding & settled;
        end
    end

    // ready masked by the pins and by the first stages
    // A pulse that a clock edge caught in a first stage will turn the state off two clocks later, even if the pin
    // has gone back. The mask on the first stages holds ready low until ready_q, which waits for both stages to
    // agree with the state, has fallen. A pulse that no edge caught never reaches the state, and ready returns
    // with it. A sel change under zero changes no requested state, and ready stays.
    assign pin_state_on  = zero ? zero_en : (sel ? src_en_b : src_en_a);
    assign meta_state_on = zero_meta ? zero_en : (sel_meta ? src_en_b : src_en_a);
    assign ready = ready_q & pin_state_on & meta_state_on;

endmodule
