Abemux active power on both rails, clock running, 20 cycles after ready
.include ../spice/abemux.spice
.include macro_fixture.spice

vdd vdd 0 {vdd}
vavdd avdd 0 {avdd}
vbench bench 0 {vdd}
vap ap 0 0.6
van an 0 0.3
vquiet quiet 0 0.45
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vsel sel_source 0 0
vpd pd_source 0 pwl(0 {vdd} 55.05n {vdd} 55.15n 0)
xmacro ap an quiet quiet outp outn clk_source sel_source 0 pd_source ready vdd avdd bench macro_fixture

.control
save ready vdd avdd vdd#branch vavdd#branch
tran 20p 360n 0 50p
meas tran ready_at when v(ready)=0.6 rise=1
let start = ready_at + 20n
let stop = start + 200n
let core = -v(vdd) * i(vdd)
let analog = -v(avdd) * i(vavdd)
meas tran core_power avg core from=$&start to=$&stop
meas tran analog_power avg analog from=$&start to=$&stop
let active_mw = (core_power + analog_power) * 1e3
let vdd_mw = core_power * 1e3
let avdd_mw = analog_power * 1e3
print active_mw vdd_mw avdd_mw
.endc
.end
