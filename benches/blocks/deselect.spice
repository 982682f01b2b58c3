Abemux turn-off of each path, by changeover and by power-down, sensor current of the outgoing path
.include ../../spice/abemux_analog.spice
.include ../reference.spice

* Supplies, and each path's sensors at the ends of the input range, its 0.7 V side the slowest to turn off
vvdd vdd 0 {vdd}
vavdd avdd 0 {avdd}
vbench bench 0 {vdd}
vap src_ap 0 0.7
van src_an 0 0.2
vbp src_bp 0 0.2
vbn src_bn 0 0.7
rap src_ap inp_a 50
ran src_an inn_a 50
rbp src_bp inp_b 50
rbn src_bn inn_b 50
cloadp outp 0 1p
cloadn outn 0 1p
xreference ibias avdd bench_reference

* Sequencer outputs through the power gate's clamp cells
* A is on at the start. At 20 ns the sequencer drops A's source and sink, one clock later it raises A's
* shunt and B's source and drops B's shunt, and one more clock later B's sink. At 80 ns pd turns B off,
* with its shunt raised together with the fall of its source and of the bias enable.
vsrc_a src_a 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vsink_a sink_a 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vshunt_a shunt_a_seq 0 pwl(0 0 30n 0 30.1n {vdd})
vsrc_b src_b 0 pwl(0 0 30n 0 30.1n {vdd} 80n {vdd} 80.1n 0)
vsink_b sink_b 0 pwl(0 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0)
vshunt_b shunt_b_seq 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 80n 0 80.1n {vdd})
xsrc_en_a src_en_a src_a bench bench 0 sg13g2_and2_1
xsink_en_a sink_en_a sink_a bench bench 0 sg13g2_and2_1
xshunt_a shunt_a shunt_a_seq 0 bench 0 sg13g2_or2_1
xsrc_en_b src_en_b src_b bench bench 0 sg13g2_and2_1
xsink_en_b sink_en_b sink_b bench bench 0 sg13g2_and2_1
xshunt_b shunt_b shunt_b_seq 0 bench 0 sg13g2_or2_1
vpd_bias bias_on 0 pwl(0 {vdd} 80n {vdd} 80.1n 0)
xbias_en bias_en bias_on bench 0 sg13g2_buf_1

xdut inp_a inn_a inp_b inn_b outp outn src_en_a sink_en_a shunt_a src_en_b sink_en_b shunt_b
+ 0 bias_en ibias vdd avdd 0 abemux_analog

.control
* The core is simulated as its flat extraction, so its inner nets are named xcore.xa_p_gate1 and so on.
save vdd inp_a inn_a inp_b inn_b src_en_a shunt_a src_en_b shunt_b outp outn
+ xdut.discharge_a xdut.shunt_drive_a xdut.src_off_a xdut.discharge_b xdut.shunt_drive_b xdut.src_off_b
+ xdut.xcore.xa_p_gate1 xdut.xcore.xa_p_gate2 xdut.xcore.xa_p_mid xdut.xcore.xa_n_gate1 xdut.xcore.xa_n_gate2
+ xdut.xcore.xa_n_mid xdut.xcore.xb_p_gate1 xdut.xcore.xb_p_gate2 xdut.xcore.xb_p_mid xdut.xcore.xb_n_gate1
+ xdut.xcore.xb_n_gate2 xdut.xcore.xb_n_mid xdut.xdrive_a.gate_copy xdut.xdrive_b.gate_copy
tran 10p 140n 0 50p

let in_ap = (0.7 - v(inp_a)) / 50
let in_an = (0.2 - v(inn_a)) / 50
let in_bp = (0.2 - v(inp_b)) / 50
let in_bn = (0.7 - v(inn_b)) / 50

* Peak sensor current of the outgoing path, changeover for A and power-down for B
let abs_ap = abs(in_ap)
let abs_an = abs(in_an)
let abs_bp = abs(in_bp)
let abs_bn = abs(in_bn)
meas tran changeover_p max abs_ap from=20n to=80n
meas tran changeover_n max abs_an from=20n to=80n
meas tran powerdown_p max abs_bp from=80n to=140n
meas tran powerdown_n max abs_bn from=80n to=140n
let changeover_ma = 1e3 * max(changeover_p, changeover_n)
let powerdown_ma = 1e3 * max(powerdown_p, powerdown_n)

* Shunt against the series gates: the wait from the fall of src_en to the shunt at half supply, and the
* gate of S1 on the 0.7 V side at that moment
let half_supply = 0.5 * v(vdd)[0]
meas tran shunt_a_up when v(xdut.shunt_drive_a)=half_supply rise=1 td=20n
meas tran shunt_b_up when v(xdut.shunt_drive_b)=half_supply rise=1 td=80n
meas tran gate_a_v find v(xdut.xcore.xa_p_gate1) when v(xdut.shunt_drive_a)=half_supply rise=1 td=20n
meas tran gate_b_v find v(xdut.xcore.xb_n_gate1) when v(xdut.shunt_drive_b)=half_supply rise=1 td=80n
let shunt_a_wait_ns = (shunt_a_up - 20n) * 1e9
let shunt_b_wait_ns = (shunt_b_up - 80n) * 1e9
print changeover_ma powerdown_ma shunt_a_wait_ns shunt_b_wait_ns gate_a_v gate_b_v

set wr_singlescale
set wr_vecnames
wrdata deselect.txt in_ap in_an in_bp in_bn v(src_en_a) v(shunt_a) v(src_en_b) v(shunt_b)
+ v(xdut.discharge_a) v(xdut.shunt_drive_a) v(xdut.src_off_a) v(xdut.discharge_b) v(xdut.shunt_drive_b)
+ v(xdut.src_off_b) v(xdut.xcore.xa_p_gate1) v(xdut.xcore.xa_p_gate2) v(xdut.xcore.xa_p_mid) v(inp_a)
+ v(xdut.xcore.xb_n_gate1) v(xdut.xcore.xb_n_gate2) v(xdut.xcore.xb_n_mid) v(inn_b) v(outp)
+ v(xdut.xdrive_a.gate_copy) v(xdut.xdrive_b.gate_copy)
.endc
.end
