Abemux bandwidth of each path at input levels 0.2, 0.45 and 0.7 V, 50 ohm source to 1 pF load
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
xpath_a ap_a an_a quiet quiet outp_a outn_a vdd avdd bench bench 0 0 analog_fixture

* Path B driven and selected
vbp_b bp_b 0 dc {vcm} ac 0.5
vbn_b bn_b 0 dc {vcm} ac 0.5 180
xpath_b quiet quiet bp_b bn_b outp_b outn_b vdd avdd bench 0 bench 0 analog_fixture

* Each level moves every input, the unselected ones too, and prints f3db_mhz for both paths. The measures
* are removed after each level, since a failed measure would otherwise keep the last level's value.
* response.txt holds the 0.45 V level, which the datasheet plots.
.control
save outp_a outn_a outp_b outn_b
set wr_singlescale
set wr_vecnames
set tables = ( response.txt response_low.txt response_high.txt )
let index = 0
foreach level 0.45 0.2 0.7
  let index = index + 1
  alter vquiet dc = $level
  alter vap_a dc = $level
  alter van_a dc = $level
  alter vbp_b dc = $level
  alter vbn_b dc = $level
  ac dec 40 1meg 20g
  let gain_a = db(v(outp_a) - v(outn_a))
  let gain_b = db(v(outp_b) - v(outn_b))
  set table = $tables[$&index]
  wrdata $table gain_a gain_b
  meas ac low_a find gain_a at=1meg
  meas ac low_b find gain_b at=1meg
  let edge_a = low_a - 3
  let edge_b = low_b - 3
  meas ac corner_a when gain_a=$&edge_a fall=1
  meas ac corner_b when gain_b=$&edge_b fall=1
  echo "input level $level V"
  let f3db_mhz = corner_a / 1e6
  print f3db_mhz
  let f3db_mhz = corner_b / 1e6
  print f3db_mhz
  print low_a low_b
  unlet low_a low_b corner_a corner_b
end
.endc
.end
