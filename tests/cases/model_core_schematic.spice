* A netlist whose core is the schematic, which the model fit must refuse
.subckt abemux_core inp_a inn_a inp_b inn_b outp outn src_off_a sink_a shunt_a discharge_a
+ src_off_b sink_b shunt_b discharge_b vbp vbpc vbn_a vbn_b avdd vss
xa_p inp_a outp src_off_a sink_a shunt_a discharge_a vbp vbpc vbn_a avdd vss abemux_tswitch
.ends
.subckt abemux_bias ibias en en_h vbp vbpc vbn avdd vdd vss
.ends
.subckt abemux_level_shifter in off_h on_h vdd avdd vss
.ends
.subckt abemux_gate_driver src_en sink_en shunt_en discharge sink shunt vdd vss
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
