* Abemux macro: analog part, always-on power gate and the synthesised sequencer

.include abemux_analog.spice
.include abemux_power_gate.spice
.include ../build/rtl/abemux_sequencer.spice

.subckt abemux inp_a inn_a inp_b inn_b outp outn sel zero pd clk ready ibias vdd avdd vss
xanalog inp_a inn_a inp_b inn_b outp outn src_en_a sink_en_a shunt_a src_en_b sink_en_b shunt_b zero_en
+ bias_en ibias vdd avdd vss abemux_analog

* The sequencer runs on vdd_seq, which the header removes under pd.
xsequencer clk rst sel zero src_en_a_seq sink_en_a_seq shunt_a_seq src_en_b_seq sink_en_b_seq shunt_b_seq
+ zero_en_seq ready_seq vdd_seq vss abemux_sequencer
xpower pd src_en_a_seq sink_en_a_seq shunt_a_seq src_en_b_seq sink_en_b_seq shunt_b_seq zero_en_seq ready_seq
+ src_en_a sink_en_a shunt_a src_en_b sink_en_b shunt_b zero_en ready rst bias_en vdd_seq vdd vss abemux_power_gate
.ends
