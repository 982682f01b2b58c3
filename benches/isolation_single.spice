Abemux single-sided isolation at 500 MHz, one side of the unselected pair driven, selected pair at DC
.include ../spice/abemux_analog.spice
.include analog_fixture.spice
.param vcm=0.45

vdd vdd 0 {vdd}
vavdd avdd 0 {avdd}
vbench bench 0 {vdd}
vquiet quiet 0 {vcm}

* A selected, inp_b driven alone
vbp_a bp_a 0 dc {vcm} ac 1
xpath_a quiet quiet bp_a quiet outp_a outn_a vdd avdd bench bench 0 0 analog_fixture

* B selected, inn_a driven alone
van_b an_b 0 dc {vcm} ac 1
xpath_b quiet an_b quiet quiet outp_b outn_b vdd avdd bench 0 bench 0 analog_fixture

* A single-sided signal reaches the outputs mostly as common mode, so each output side is judged
* on its own against the source.
.control
save outp_a outn_a outp_b outn_b
ac lin 3 490meg 510meg
let leak_ap = db(v(outp_a))
let leak_an = db(v(outn_a))
let leak_bp = db(v(outp_b))
let leak_bn = db(v(outn_b))
meas ac through_ap find leak_ap at=500meg
meas ac through_an find leak_an at=500meg
meas ac through_bp find leak_bp at=500meg
meas ac through_bn find leak_bn at=500meg
let isolation_db = -through_ap
print isolation_db
let isolation_db = -through_an
print isolation_db
let isolation_db = -through_bp
print isolation_db
let isolation_db = -through_bn
print isolation_db
let differential_db = -db(v(outp_a) - v(outn_a))
meas ac differential_a_db find differential_db at=500meg
.endc
.end
