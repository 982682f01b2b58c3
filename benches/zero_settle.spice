Abemux zero mode on the whole macro: wake into zero from outputs at 0 V, then zero after a burst on B
.include ../spice/abemux.spice
.include macro_fixture.spice

vdd vdd 0 {vdd}
vavdd avdd 0 {avdd}
vbench bench 0 {vdd}

* B sits at the bottom of the input range. A's pair stays off at mid-range.
vquiet quiet 0 0.45
vbp src_bp 0 0.2
vbn src_bn 0 0.3

* The outputs are held at 0 V until 100 ns, as after a long power-down in which they leaked away.
vempty empty 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
sempty_p outp 0 empty 0 leaked
sempty_n outn 0 empty 0 leaked
.model leaked sw(vt=0.6 vh=0.1 ron=100 roff=1e14)

* pd is released just after the clock edge at 105 ns with zero and sel high. zero falls at 213.3 ns and B
* comes on at 245 ns. zero rises just after that edge, where a request waits longest, so B is turned off at
* 275 ns, once it would have been ready. pd rises during zero.
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vzero zero_source 0 pwl(0 {vdd} 213.3n {vdd} 213.4n 0 245.15n 0 245.25n {vdd})
vpd pd_source 0 pwl(0 {vdd} 105.05n {vdd} 105.15n 0 355.05n 0 355.15n {vdd})
xmacro quiet quiet src_bp src_bn outp outn clk_source bench zero_source pd_source ready vdd avdd bench macro_fixture

.control
save outp outn ready xmacro.sel xmacro.zero xmacro.pd xmacro.inp_a xmacro.inp_b
+ xmacro.xdut.xanalog.xcore.xa_p_gate1 xmacro.xdut.xanalog.xcore.xb_p_gate1
+ xmacro.xdut.xanalog.xzero.on xmacro.xdut.xanalog.xzero.on_n
tran 20p 380n 0 200p
set wr_singlescale
set wr_vecnames
let sel = v(xmacro.sel)
let zero = v(xmacro.zero)
let pd = v(xmacro.pd)
let on_a = v(xmacro.xdut.xanalog.xcore.xa_p_gate1) - v(xmacro.inp_a)
let on_b = v(xmacro.xdut.xanalog.xcore.xb_p_gate1) - v(xmacro.inp_b)
let on_zn = v(xmacro.xdut.xanalog.xzero.on) - v(outp)
let on_zp = v(outp) - v(xmacro.xdut.xanalog.xzero.on_n)
let on_z = 0.5 * (on_zn + on_zp + abs(on_zn - on_zp))
wrdata zero.txt sel zero pd ready outp outn on_a on_b on_z
.endc
.end
