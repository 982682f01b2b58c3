* abemux_analog with 50 ohm sources, 1 pF loads, the reference and its controls held by kit buffers.
* a_on, b_on and zero_on tie the path and zero enables to the bench supply or to ground.
.include reference.spice

.subckt analog_fixture src_ap src_an src_bp src_bn outp outn vdd avdd bench a_on b_on zero_on
rap src_ap inp_a 50
ran src_an inn_a 50
rbp src_bp inp_b 50
rbn src_bn inn_b 50
cloadp outp 0 1p
cloadn outn 0 1p
xreference ibias avdd bench_reference

* Controls
xsrc_a src_en_a a_on bench 0 sg13g2_buf_1
xsink_a sink_en_a a_on bench 0 sg13g2_buf_1
xshunt_a shunt_a a_on bench 0 sg13g2_inv_1
xsrc_b src_en_b b_on bench 0 sg13g2_buf_1
xsink_b sink_en_b b_on bench 0 sg13g2_buf_1
xshunt_b shunt_b b_on bench 0 sg13g2_inv_1
xzero zero_en zero_on bench 0 sg13g2_buf_1
xbias bias_en bench bench 0 sg13g2_buf_1

xdut inp_a inn_a inp_b inn_b outp outn src_en_a sink_en_a shunt_a src_en_b sink_en_b shunt_b
+ zero_en bias_en ibias vdd avdd 0 abemux_analog
.ends
