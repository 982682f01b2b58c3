Abemux isolation at 500 MHz, unselected pair driven, selected pair at DC
.include ../spice/abemux_analog.spice
.include analog_fixture.spice
.param vcm=0.45

vdd vdd 0 {vdd}
vavdd avdd 0 {avdd}
vbench bench 0 {vdd}
vquiet quiet 0 {vcm}

* A selected, B driven
vbp_a bp_a 0 dc {vcm} ac 0.5
vbn_a bn_a 0 dc {vcm} ac 0.5 180
xpath_a quiet quiet bp_a bn_a outp_a outn_a vdd avdd bench bench 0 0 analog_fixture

* B selected, A driven
vap_b ap_b 0 dc {vcm} ac 0.5
van_b an_b 0 dc {vcm} ac 0.5 180
xpath_b ap_b an_b quiet quiet outp_b outn_b vdd avdd bench 0 bench 0 analog_fixture

.control
save outp_a outn_a outp_b outn_b
ac lin 3 490meg 510meg
let leak_a = db(v(outp_a) - v(outn_a))
let leak_b = db(v(outp_b) - v(outn_b))
meas ac through_a find leak_a at=500meg
meas ac through_b find leak_b at=500meg
let isolation_db = -through_a
print isolation_db
let isolation_db = -through_b
print isolation_db
.endc
.end
