# Sequencer at 100 MHz

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Every cell and net 5% slow on late paths and 5% fast on early ones
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Asynchronous inputs
# No edge of clk launches sel, zero or rst. sel and zero each enter a two-flop synchroniser, and rst resets every
# register at once and is released through a two-flop synchroniser, so each pin gets a 2 ns bound to its
# registers in place of the period, and no hold or removal check. The input delay only names clk, so that no input is unclocked.
set async_inputs [get_ports {sel zero rst}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Outputs
# The outputs drive the power gate's clamps, and through them the level shifters and gate drivers, whose
# order the sequencer sets one clock apart. They get half the period.
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# The sel and zero pins also mask ready directly. The output delay above counts against this bound too, so 7 ns
# leaves each pin 2 ns to reach the ready pin, as to its synchroniser.
set_max_delay 7.0 -from [get_ports {sel zero}] -to [get_ports ready]
