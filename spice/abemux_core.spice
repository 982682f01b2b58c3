* Abemux switch core: two paths, each a p and an n T-switch
.subckt abemux_core inp_a inn_a inp_b inn_b outp outn src_off_a sink_a shunt_a discharge_a
+ src_off_b sink_b shunt_b discharge_b vbp vbpc vbn_a vbn_b avdd vss

* Path A
xa_p inp_a outp src_off_a sink_a shunt_a discharge_a vbp vbpc vbn_a avdd vss abemux_tswitch
xa_n inn_a outn src_off_a sink_a shunt_a discharge_a vbp vbpc vbn_a avdd vss abemux_tswitch

* Path B
xb_p inp_b outp src_off_b sink_b shunt_b discharge_b vbp vbpc vbn_b avdd vss abemux_tswitch
xb_n inn_b outn src_off_b sink_b shunt_b discharge_b vbp vbpc vbn_b avdd vss abemux_tswitch

.ends
