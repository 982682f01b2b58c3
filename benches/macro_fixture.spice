* The whole abemux with 50 ohm sources, 1 pF loads and the reference. clk, sel, zero and pd reach it through kit
* buffers on the bench supply, and ready drives a kit cell's input.
.include reference.spice

.subckt macro_fixture src_ap src_an src_bp src_bn outp outn clk_source sel_source zero_source pd_source ready vdd avdd bench
rap src_ap inp_a 50
ran src_an inn_a 50
rbp src_bp inp_b 50
rbn src_bn inn_b 50
cloadp outp 0 1p
cloadn outn 0 1p
xreference ibias avdd bench_reference

* Digital pins
xclk clk clk_source bench 0 sg13g2_buf_2
xsel sel sel_source bench 0 sg13g2_buf_1
xzero zero zero_source bench 0 sg13g2_buf_1
xpd pd pd_source bench 0 sg13g2_buf_1
xready ready_seen ready bench 0 sg13g2_buf_1

xdut inp_a inn_a inp_b inn_b outp outn sel zero pd clk ready ibias vdd avdd 0 abemux
.ends
