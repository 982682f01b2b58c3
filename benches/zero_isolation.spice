Abemux isolation at 500 MHz in zero mode, both paths off with their shunts on and the zero switches closed
.include ../spice/abemux_analog.spice
.include analog_fixture.spice
.param vcm=0.45

vdd vdd 0 {vdd}
vavdd avdd 0 {avdd}
vbench bench 0 {vdd}
vquiet quiet 0 {vcm}

* Both pairs driven in antiphase, each with 1 V between its sides
vp_both p_both 0 dc {vcm} ac 0.5
vn_both n_both 0 dc {vcm} ac 0.5 180
xboth p_both n_both p_both n_both outp_both outn_both vdd avdd bench 0 0 bench analog_fixture

* Each side driven alone
vap ap 0 dc {vcm} ac 1
xap ap quiet quiet quiet outp_ap outn_ap vdd avdd bench 0 0 bench analog_fixture
van an 0 dc {vcm} ac 1
xan quiet an quiet quiet outp_an outn_an vdd avdd bench 0 0 bench analog_fixture
vbp bp 0 dc {vcm} ac 1
xbp quiet quiet bp quiet outp_bp outn_bp vdd avdd bench 0 0 bench analog_fixture
vbn bn 0 dc {vcm} ac 1
xbn quiet quiet quiet bn outp_bn outn_bn vdd avdd bench 0 0 bench analog_fixture

* In zero mode each output is held by its load and the zero node, so each side and the difference are judged
* against the drive.
.control
save outp_both outn_both outp_ap outn_ap outp_an outn_an outp_bp outn_bp outp_bn outn_bn
ac lin 3 490meg 510meg
foreach case both ap an bp bn
  let through_p = db(v(outp_$case))
  let through_n = db(v(outn_$case))
  let through_difference = db(v(outp_$case) - v(outn_$case))
  meas ac leak_p find through_p at=500meg
  meas ac leak_n find through_n at=500meg
  meas ac leak_difference find through_difference at=500meg
  let isolation_db = -leak_p
  print isolation_db
  let isolation_db = -leak_n
  print isolation_db
  let isolation_db = -leak_difference
  print isolation_db
end
.endc
.end
