Abemux whole macro at work: wake with sel high, select A, zero, select B, a tone on B, power down
.include ../spice/abemux.spice
.include macro_fixture.spice

vdd vdd 0 {vdd}
vavdd avdd 0 {avdd}
vbench bench 0 {vdd}

* A rests at +0.3 V differential, B at -0.1 V apart from its 0.8 Vpp tone from 740 to 840 ns.
* A second source of opposite sign, started 10 periods later, stops the tone. B's sensors then carry
* no signal current at the power-down, so deselect_current sees what the turn-off draws and not the
* tone's charging of the load, which an ideal switch carries as well.
vap src_ap 0 0.6
van src_an 0 0.3
vbp src_bp tone_bp sin(0 -0.2 100meg 840n)
vbptone tone_bp 0 sin(0.4 0.2 100meg 740n)
vbn src_bn tone_bn sin(0 0.2 100meg 840n)
vbntone tone_bn 0 sin(0.5 -0.2 100meg 740n)

* pd is released just after the clock edge at 105 ns. sel changes between clock edges, once the path
* before it has been ready for several cycles. While A is ready, sel pulses high three times: for 4 ns
* between two clock edges, for one clock across the edge at 335 ns, and for two clocks across the edges at
* 415 and 425 ns. The last two restart A. zero rises at 533.3 ns, once A has been ready for several cycles, and
* falls at 653.3 ns. sel rises during zero, after zero's ready, and so selects B only when zero falls.
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vsel sel_source 0 pwl(0 {vdd} 243.3n {vdd} 243.4n 0 317n 0 317.1n {vdd} 321n {vdd} 321.1n 0
+ 326n 0 326.1n {vdd} 336n {vdd} 336.1n 0 406n 0 406.1n {vdd} 426n {vdd} 426.1n 0 633.7n 0 633.8n {vdd})
vzero zero_source 0 pwl(0 0 533.3n 0 533.4n {vdd} 653.3n {vdd} 653.4n 0)
vpd pd_source 0 pwl(0 {vdd} 105.05n {vdd} 105.15n 0 895.05n 0 895.15n {vdd})
xmacro src_ap src_an src_bp src_bn outp outn clk_source sel_source zero_source pd_source ready vdd avdd bench macro_fixture

.control
* The core is simulated as its flat extraction, in which the schematic's net xa_p/gate1 is xa_p_gate1.
* signoff renames such probes only for a drawn cell at the deck's top level, so they are written so here.
save outp outn ready src_ap src_an src_bp src_bn xmacro.sel xmacro.zero xmacro.pd xmacro.inp_a xmacro.inn_a xmacro.inp_b xmacro.inn_b
+ xmacro.xdut.xanalog.xcore.xa_p_gate1 xmacro.xdut.xanalog.xcore.xb_p_gate1
+ xmacro.xdut.xanalog.xzero.on xmacro.xdut.xanalog.xzero.on_n
* Node list and measurement of the largest voltage per device family, made by scripts/stress.py
.include ../build/stress/macro_save.spice
* The step limit is 50 ps, not the 20 ps print step that ngspice takes by default. That halves the run,
* and at tt moved the largest sg13_hv stress by 4 mV and no checkpoint.
tran 20p 980n 0 50p
.include ../build/stress/macro_measure.spice
set wr_singlescale
set wr_vecnames
let sel = v(xmacro.sel)
let zero = v(xmacro.zero)
let pd = v(xmacro.pd)
let in_ap = (v(src_ap) - v(xmacro.inp_a)) / 50
let in_an = (v(src_an) - v(xmacro.inn_a)) / 50
let in_bp = (v(src_bp) - v(xmacro.inp_b)) / 50
let in_bn = (v(src_bn) - v(xmacro.inn_b)) / 50
let on_a = v(xmacro.xdut.xanalog.xcore.xa_p_gate1) - v(xmacro.inp_a)
let on_b = v(xmacro.xdut.xanalog.xcore.xb_p_gate1) - v(xmacro.inp_b)
* The zero switch from outp to the zero node counts as on when either of its devices has 0.3 V of gate drive.
let on_zn = v(xmacro.xdut.xanalog.xzero.on) - v(outp)
let on_zp = v(outp) - v(xmacro.xdut.xanalog.xzero.on_n)
let on_z = 0.5 * (on_zn + on_zp + abs(on_zn - on_zp))
wrdata macro.txt sel zero pd ready outp outn src_ap src_an src_bp src_bn in_ap in_an in_bp in_bn on_a on_b on_z
.endc
.end
