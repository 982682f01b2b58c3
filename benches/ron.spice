Abemux series on-resistance over 0.2 to 0.7 V, from +100 and -100 uA forced at the outputs
.include ../spice/abemux_analog.spice
.include analog_fixture.spice

vdd vdd 0 {vdd}
vavdd avdd 0 {avdd}
vbench bench 0 {vdd}
vquiet quiet 0 0.45
vsweep level 0 0.45
vdirection direction 0 -1

xpath_a level level quiet quiet outp_a outn_a vdd avdd bench bench 0 0 analog_fixture
xpath_b quiet quiet level level outp_b outn_b vdd avdd bench 0 bench 0 analog_fixture

* Each output takes 100 uA times -v(direction), so direction -1 forces the current in and +1 draws it out.
gforce_ap 0 outp_a direction 0 -100u
gforce_an 0 outn_a direction 0 -100u
gforce_bp 0 outp_b direction 0 -100u
gforce_bn 0 outn_b direction 0 -100u

* Both directions are one nested sweep, so the operating point, which takes most of the run, is found once.
* The first 51 points force the current in, the next 51 draw it out.
.control
set wr_singlescale
set wr_vecnames
dc vsweep 0.2 0.7 0.01 vdirection -1 1 2
set sweep = $curplot
set table = plus.txt
foreach first 0 51
  setplot $sweep
  let low = $first
  let high = $first + 50
  let part_level = v(level)[low,high]
  let part_pin_ap = v(xpath_a.inp_a)[low,high]
  let part_pin_an = v(xpath_a.inn_a)[low,high]
  let part_pin_bp = v(xpath_b.inp_b)[low,high]
  let part_pin_bn = v(xpath_b.inn_b)[low,high]
  let part_out_ap = v(outp_a)[low,high]
  let part_out_an = v(outn_a)[low,high]
  let part_out_bp = v(outp_b)[low,high]
  let part_out_bn = v(outn_b)[low,high]
  let part_src_ap = (part_level - part_pin_ap) / 50
  let part_src_an = (part_level - part_pin_an) / 50
  let part_src_bp = (part_level - part_pin_bp) / 50
  let part_src_bn = (part_level - part_pin_bn) / 50
  * The core is simulated as its flat extraction, in which the schematic's net xa_p/gate1 is xa_p_gate1.
  * signoff renames such probes only for a drawn cell at the deck's top level, so they are written so here.
  let part_vgs1_ap = v(xpath_a.xdut.xcore.xa_p_gate1)[low,high] - part_pin_ap
  let part_vgs2_ap = v(xpath_a.xdut.xcore.xa_p_gate2)[low,high] - v(xpath_a.xdut.xcore.xa_p_mid)[low,high]
  let part_vgs1_an = v(xpath_a.xdut.xcore.xa_n_gate1)[low,high] - part_pin_an
  let part_vgs2_an = v(xpath_a.xdut.xcore.xa_n_gate2)[low,high] - v(xpath_a.xdut.xcore.xa_n_mid)[low,high]
  let part_vgs1_bp = v(xpath_b.xdut.xcore.xb_p_gate1)[low,high] - part_pin_bp
  let part_vgs2_bp = v(xpath_b.xdut.xcore.xb_p_gate2)[low,high] - v(xpath_b.xdut.xcore.xb_p_mid)[low,high]
  let part_vgs1_bn = v(xpath_b.xdut.xcore.xb_n_gate1)[low,high] - part_pin_bn
  let part_vgs2_bn = v(xpath_b.xdut.xcore.xb_n_gate2)[low,high] - v(xpath_b.xdut.xcore.xb_n_mid)[low,high]

  setplot new
  foreach name level pin_ap out_ap src_ap vgs1_ap vgs2_ap pin_an out_an src_an vgs1_an vgs2_an pin_bp out_bp src_bp vgs1_bp vgs2_bp pin_bn out_bn src_bn vgs1_bn vgs2_bn
    let {$name} = {$sweep}.part_{$name}
  end
  setscale level
  wrdata $table pin_ap out_ap src_ap vgs1_ap vgs2_ap pin_an out_an src_an vgs1_an vgs2_an pin_bp out_bp src_bp vgs1_bp vgs2_bp pin_bn out_bn src_bn vgs1_bn vgs2_bn
  set table = minus.txt
end
.endc
.end
