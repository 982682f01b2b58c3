Abemux bandwidth of each path, 50 ohm source to 1 pF load
.include ../spice/abemux_analog.spice
.include analog_fixture.spice
.param vcm=0.45

vdd vdd 0 {vdd}
vavdd avdd 0 {avdd}
vbench bench 0 {vdd}
vquiet quiet 0 {vcm}

* Path A driven and selected
vap_a ap_a 0 dc {vcm} ac 0.5
van_a an_a 0 dc {vcm} ac 0.5 180
xpath_a ap_a an_a quiet quiet outp_a outn_a vdd avdd bench bench 0 analog_fixture

* Path B driven and selected
vbp_b bp_b 0 dc {vcm} ac 0.5
vbn_b bn_b 0 dc {vcm} ac 0.5 180
xpath_b quiet quiet bp_b bn_b outp_b outn_b vdd avdd bench 0 bench analog_fixture

.control
save outp_a outn_a outp_b outn_b
ac dec 40 1meg 20g
let gain_a = db(v(outp_a) - v(outn_a))
let gain_b = db(v(outp_b) - v(outn_b))
set wr_singlescale
set wr_vecnames
wrdata response.txt gain_a gain_b
meas ac low_a find gain_a at=1meg
meas ac low_b find gain_b at=1meg
let edge_a = low_a - 3
let edge_b = low_b - 3
meas ac corner_a when gain_a=$&edge_a fall=1
meas ac corner_b when gain_b=$&edge_b fall=1
let f3db_mhz = corner_a / 1e6
print f3db_mhz
let f3db_mhz = corner_b / 1e6
print f3db_mhz
print low_a low_b
.endc
.end
