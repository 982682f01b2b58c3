* Abemux analog part: switch core, bias, level shifters, gate drivers and zero switches

.include abemux_core.spice
.include abemux_tswitch.spice
.include abemux_bias.spice
.include abemux_level_shifter.spice
.include abemux_gate_driver.spice
.include abemux_zero.spice

.subckt abemux_analog inp_a inn_a inp_b inn_b outp outn src_en_a sink_en_a shunt_a src_en_b sink_en_b shunt_b
+ zero_en bias_en ibias vdd avdd vss

* Switch core
xcore inp_a inn_a inp_b inn_b outp outn src_off_a sink_drive_a shunt_drive_a discharge_a
+ src_off_b sink_drive_b shunt_drive_b discharge_b vbp vbpc vbn_a vbn_b avdd vss abemux_core

* Sink gate lines
* Each path's line hangs from vbn through its own resistor, so the off path's sink gates, which see their
* input through the sinks' gate-drain capacitance, move their own line and not the one of the path that is on.
xline_a vbn vbn_a vss rppd w=0.5u l=9.5u ; 5 kohm
xline_b vbn vbn_b vss rppd w=0.5u l=9.5u ; 5 kohm

* Bias, started straight from pd
xbias ibias bias_en bias_on_h vbp vbpc vbn avdd vdd vss abemux_bias
xshift_bias bias_en bias_off_h bias_on_h vdd avdd vss abemux_level_shifter

* Source enables
xshift_a src_en_a src_off_a src_on_a vdd avdd vss abemux_level_shifter
xshift_b src_en_b src_off_b src_on_b vdd avdd vss abemux_level_shifter

* Sinks, shunts and gate discharge
xdrive_a src_en_a sink_en_a shunt_a discharge_a sink_drive_a shunt_drive_a vdd vss abemux_gate_driver
xdrive_b src_en_b sink_en_b shunt_b discharge_b sink_drive_b shunt_drive_b vdd vss abemux_gate_driver

* Zero switches
* They close only once both shunts conduct, so they never meet a path whose series gates are still falling.
xzero outp outn zero_en shunt_drive_a shunt_drive_b vdd vss abemux_zero
.ends
