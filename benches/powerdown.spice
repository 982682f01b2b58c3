Abemux power-down current on both rails, clock stopped, reference applied
.include ../spice/abemux.spice
.include macro_fixture.spice

vdd vdd 0 {vdd}
vavdd avdd 0 {avdd}
vbench bench 0 {vdd}
vap ap 0 0.7
van an 0 0.2
vquiet quiet 0 0.45
vclk clk_source 0 0
vsel sel_source 0 0
vpd pd_source 0 {vdd}
xmacro ap an quiet quiet outp outn clk_source sel_source 0 pd_source ready vdd avdd bench macro_fixture

.control
save vdd#branch vavdd#branch xmacro.xdut.vdd_seq
tran 1n 2u
let total = -(i(vdd) + i(vavdd))
let core = -i(vdd)
let analog = -i(vavdd)
meas tran current avg total from=1u to=2u
meas tran core_current avg core from=1u to=2u
meas tran analog_current avg analog from=1u to=2u
meas tran rail_v avg v(xmacro.xdut.vdd_seq) from=1u to=2u
let current_ua = current * 1e6
let vdd_ua = core_current * 1e6
let avdd_ua = analog_current * 1e6
print current_ua vdd_ua avdd_ua rail_v
.endc
.end
