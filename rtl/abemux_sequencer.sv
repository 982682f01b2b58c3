// Power-up and path sequencing of the Abemux switch paths.
// After the synchronised release of rst, a wake count lets the bias settle, and then the path named by the
// synchronised sel turns on: shunt off with sources on, sinks one clock later, ready two clocks after that.
// A later change of sel turns the old path off for one clock before the new one starts, so the two paths are
// never on together. ready is masked straight from the sel pin and from the first synchroniser stage, so it
// falls at once on a change of sel and stays low while that change is still on its way to the path logic.
// A path's shunt is asked for one clock after its source goes off, and rst asks for both shunts at once. Each
// gate driver then holds its shunt off until a copy of its gate discharge is done, which at slow corners takes
// about two clocks (20.7 ns at slow_hot in the deselect bench).

module abemux_sequencer #(
    // Clocks from the synchronised release of rst to sources on. Three keep the sources off for 40 ns after
    // rst falls, whatever its phase against clk, so the bias lines have settled.
    parameter int WAKE_CYCLES = 3
) (
    input  logic clk,
    input  logic rst,
    input  logic sel,
    output logic src_en_a,
    output logic sink_en_a,
    output logic shunt_a,
    output logic src_en_b,
    output logic sink_en_b,
    output logic shunt_b,
    output logic ready
);

    localparam int COUNT_WIDTH = (WAKE_CYCLES > 2) ? $clog2(WAKE_CYCLES) : 1;
    localparam logic [COUNT_WIDTH-1:0] COUNT_LAST = COUNT_WIDTH'(WAKE_CYCLES - 1);

    logic                   release_meta, released;
    logic                   sel_meta, sel_sync;
    logic [COUNT_WIDTH-1:0] count;
    logic                   settled, ready_q;

    logic on_a, on_b, change, idle, wake_done, holding;
    logic src_next_a, src_next_b;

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

    // sel synchroniser
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            sel_meta <= 1'b0;
            sel_sync <= 1'b0;
        end else begin
            sel_meta <= sel;
            sel_sync <= sel_meta;
        end
    end

    assign on_a      = src_en_a & sink_en_a;
    assign on_b      = src_en_b & sink_en_b;
    assign change    = (on_a & sel_sync) | (on_b & ~sel_sync);
    assign idle      = ~src_en_a & ~src_en_b;
    assign wake_done = released & (count == COUNT_LAST);

    assign src_next_a = (idle & wake_done & ~sel_sync) | (src_en_a & ~change);
    assign src_next_b = (idle & wake_done & sel_sync) | (src_en_b & ~change);

    // sel_meta reaches only ready and its flip-flops, never a path control, so a first stage caught in the
    // middle of a sel edge can at worst delay or shorten a rise of ready.
    assign holding = (on_a & ~sel_sync & ~sel_meta) | (on_b & sel_sync & sel_meta);

    // Wake count
    // The count saturates, so a changeover, which passes one clock with both paths off, restarts at once.
    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            count <= '0;
        else if (released && idle && count != COUNT_LAST)
            count <= count + 1'b1;
    end

    // Path enables, shunts and ready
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
            settled   <= 1'b0;
            ready_q   <= 1'b0;
        end else begin
            src_en_a  <= src_next_a;
            src_en_b  <= src_next_b;
            sink_en_a <= src_en_a & ~change;
            sink_en_b <= src_en_b & ~change;
            shunt_a   <= ~src_en_a & ~src_next_a;
            shunt_b   <= ~src_en_b & ~src_next_b;
            settled   <= holding;
            ready_q   <= holding & settled;
        end
    end

    // ready masked by the pin and by sel_meta
    // A sel pulse that a clock edge caught in sel_meta will turn the path off two clocks later, even if the pin
    // has gone back. The mask on sel_meta holds ready low until ready_q, which waits for both stages to agree
    // with the path, has fallen. A pulse that no edge caught never reaches the path, and ready returns with it.
    assign ready = ready_q & (sel ? src_en_b : src_en_a) & (sel_meta ? src_en_b : src_en_a);

endmodule
