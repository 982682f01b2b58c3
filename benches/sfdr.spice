Abemux SFDR at 100 MHz, 0.8 Vpp differential on path A
.include ../spice/abemux_analog.spice
.include analog_fixture.spice
.param vcm=0.45 amplitude=0.2 tone=100meg

vdd vdd 0 {vdd}
vavdd avdd 0 {avdd}
vbench bench 0 {vdd}
vquiet quiet 0 {vcm}

vap ap 0 sin({vcm} {amplitude} {tone})
van an 0 sin({vcm} {-amplitude} {tone})
xpath ap an quiet quiet outp outn vdd avdd bench bench 0 analog_fixture

* The record starts at 20 ns, well after the gate nodes have settled, and holds four whole periods.
* Over the 32 samples of the CI run on 4c36d64, four periods gave the SFDR of eight within 0.005 dB.
* A 20 ps step gave the SFDR of a 10 ps step within 0.004 dB over the 16 samples at tt and fast_hot, against the
* CI run on 6469f51, and takes a third less time.
.control
save outp outn
tran 20p 61n 0 20p
linearize outp outn
set wr_singlescale
set wr_vecnames
wrdata tone.txt outp outn
meas tran swing_v pp v(outp) from=20n to=60n
.endc
.end
