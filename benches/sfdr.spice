Abemux SFDR at 100 MHz, 0.8 Vpp differential on path A, at common modes 0.45, 0.40 and 0.50 V
.include ../spice/abemux_analog.spice
.include analog_fixture.spice
.param vcm=0.45 low=0.40 high=0.50 amplitude=0.2 tone=100meg

vdd vdd 0 {vdd}
vavdd avdd 0 {avdd}
vbench bench 0 {vdd}
vquiet quiet 0 {vcm}

* Common mode steps
* One operating point serves three records, since it takes most of a run. The common mode sits at vcm for the
* first record, then moves to low and to high in 2 ns ramps, each 20 ns ahead of its record.
vcommon common 0 pwl(0 {vcm} 60n {vcm} 62n {low} 120n {low} 122n {high})
vap ap common sin(0 {amplitude} {tone})
van an common sin(0 {-amplitude} {tone})
xpath ap an quiet quiet outp outn vdd avdd bench bench 0 0 analog_fixture

* Records from 20, 80 and 140 ns, each of four whole periods.
* Over the 32 samples of the CI run on 4c36d64, four periods gave the SFDR of eight within 0.005 dB.
* A 20 ps step gave the SFDR of a 10 ps step within 0.004 dB over the 16 samples at tt and fast_hot, against the
* CI run on 6469f51, and takes a third less time.
.control
save outp outn
tran 20p 181n 0 20p
linearize outp outn
set wr_singlescale
set wr_vecnames
wrdata tone.txt outp outn
meas tran swing_v pp v(outp) from=20n to=60n
.endc
.end
