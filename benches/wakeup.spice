Abemux wake-up, pd release to 1 mV settling of both output sides
.include ../spice/abemux.spice
.include macro_fixture.spice

vdd vdd 0 {vdd}
vavdd avdd 0 {avdd}
vbench bench 0 {vdd}
vap ap 0 0.7
van an 0 0.2
vquiet quiet 0 0.45

* pd is released 0.1 ns after the clock edge at 105 ns, the post script's start time.
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vsel sel_source 0 0
vpd pd_source 0 pwl(0 {vdd} 105.05n {vdd} 105.15n 0)
xmacro ap an quiet quiet outp outn clk_source sel_source 0 pd_source ready vdd avdd bench macro_fixture

.control
save outp outn ready
tran 20p 300n 0 50p
set wr_singlescale
set wr_vecnames
wrdata wake.txt outp outn
meas tran ready_ns when v(ready)=0.6 rise=1
.endc
.end
