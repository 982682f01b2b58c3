Abemux series on-resistance over 0.2 to 0.7 V, from +100 and -100 uA forced at the outputs
.include ../spice/abemux_analog.spice
.include analog_fixture.spice

vdd vdd 0 {vdd}
vavdd avdd 0 {avdd}
vbench bench 0 {vdd}
vquiet quiet 0 0.45
vsweep level 0 0.45

xpath_a level level quiet quiet outp_a outn_a vdd avdd bench bench 0 analog_fixture
xpath_b quiet quiet level level outp_b outn_b vdd avdd bench 0 bench analog_fixture
iforce_ap 0 outp_a 100u
iforce_an 0 outn_a 100u
iforce_bp 0 outp_b 100u
iforce_bn 0 outn_b 100u

.control
set wr_singlescale
set wr_vecnames
let run = 0
foreach table plus.txt minus.txt
  if run eq 1
    alter iforce_ap dc = -100u
    alter iforce_an dc = -100u
    alter iforce_bp dc = -100u
    alter iforce_bn dc = -100u
  end
  dc vsweep 0.2 0.7 0.01
  let pin_ap = v(xpath_a.inp_a)
  let pin_an = v(xpath_a.inn_a)
  let pin_bp = v(xpath_b.inp_b)
  let pin_bn = v(xpath_b.inn_b)
  let out_ap = v(outp_a)
  let out_an = v(outn_a)
  let out_bp = v(outp_b)
  let out_bn = v(outn_b)
  let src_ap = (v(level) - pin_ap) / 50
  let src_an = (v(level) - pin_an) / 50
  let src_bp = (v(level) - pin_bp) / 50
  let src_bn = (v(level) - pin_bn) / 50
  * The core is simulated as its flat extraction, in which the schematic's net xa_p/gate1 is xa_p_gate1.
  * signoff renames such probes only for a drawn cell at the deck's top level, so they are written so here.
  let vgs1_ap = v(xpath_a.xdut.xcore.xa_p_gate1) - pin_ap
  let vgs2_ap = v(xpath_a.xdut.xcore.xa_p_gate2) - v(xpath_a.xdut.xcore.xa_p_mid)
  let vgs1_an = v(xpath_a.xdut.xcore.xa_n_gate1) - pin_an
  let vgs2_an = v(xpath_a.xdut.xcore.xa_n_gate2) - v(xpath_a.xdut.xcore.xa_n_mid)
  let vgs1_bp = v(xpath_b.xdut.xcore.xb_p_gate1) - pin_bp
  let vgs2_bp = v(xpath_b.xdut.xcore.xb_p_gate2) - v(xpath_b.xdut.xcore.xb_p_mid)
  let vgs1_bn = v(xpath_b.xdut.xcore.xb_n_gate1) - pin_bn
  let vgs2_bn = v(xpath_b.xdut.xcore.xb_n_gate2) - v(xpath_b.xdut.xcore.xb_n_mid)
  wrdata $table pin_ap out_ap src_ap vgs1_ap vgs2_ap pin_an out_an src_an vgs1_an vgs2_an pin_bp out_bp src_bp vgs1_bp vgs2_bp pin_bn out_bn src_bn vgs1_bn vgs2_bn
  let run = 1
end
.endc
.end
