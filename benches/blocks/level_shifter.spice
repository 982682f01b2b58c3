abemux_level_shifter edges, levels and device stress
.include ../../spice/abemux_level_shifter.spice

Vvdd vdd 0 {vdd}
Vavdd avdd 0 {avdd}
Vvdd_drive vdd_drive 0 {vdd}

* Inputs from clamp cells, as in the power gate
Vin drive 0 PULSE(0 {vdd} 2n 100p 100p 9.9n 20n)
Xdrive_path in drive vdd_drive vdd_drive 0 sg13g2_and2_1
Xdrive_bias in_bias drive vdd_drive vdd_drive 0 sg13g2_and2_1

* Two shifters loaded as in the macro. A path's shifter drives the four stack enables of its two cells
* from off_h, and its on_h drives nothing. The bias shifter drives the pin switch and the two clamps of the
* bias from on_h, and its off_h drives nothing.
Xpath in path_off_h path_on_h vdd avdd 0 abemux_level_shifter
Xbias in_bias bias_off_h bias_on_h vdd avdd 0 abemux_level_shifter

* Stack enables of a path, with their top node at avdd as it sits in use. The loads have an avdd of their own,
* so that their gate current stays out of the shifters' supply current.
Vavdd_load avdd_load 0 {avdd}
Xen_p1 avdd_load path_off_h avdd_load avdd_load sg13_hv_pmos w=50u l=0.45u ng=5
Xen_p2 avdd_load path_off_h avdd_load avdd_load sg13_hv_pmos w=50u l=0.45u ng=5
Xen_n1 avdd_load path_off_h avdd_load avdd_load sg13_hv_pmos w=50u l=0.45u ng=5
Xen_n2 avdd_load path_off_h avdd_load avdd_load sg13_hv_pmos w=50u l=0.45u ng=5
* 112 fF of src_off_a in the drawn core's extraction, and 30 fF for about 150 um from the shifter to the core
Cpath_wire path_off_h 0 142f

* Bias devices on en_h: the pin switch, with the ibias pin near 0.6 V, and the two clamps on avdd
Xpin ibias bias_on_h ibias 0 sg13_hv_nmos w=4u l=0.45u ng=1
Vpin ibias 0 0.6
Xclamp_p avdd_load bias_on_h avdd_load avdd_load sg13_hv_pmos w=2u l=0.45u ng=1
Xclamp_pc avdd_load bias_on_h avdd_load avdd_load sg13_hv_pmos w=2u l=0.45u ng=1
* Across the bias block
Cbias_wire bias_on_h 0 20f

.save v(in) v(in_bias) v(path_off_h) v(path_on_h) v(bias_off_h) v(bias_on_h) v(vdd) v(avdd) i(vavdd) i(vvdd)
+ v(xpath.g_off) v(xpath.g_on) v(xpath.in_b) v(xpath.in_n) v(xpath.off_l) v(xpath.on_l) v(xpath.x_off)
+ v(xpath.x_off_l) v(xpath.x_on) v(xpath.x_on_l) v(xpath.s_off) v(xpath.s_on)
+ v(xbias.g_off) v(xbias.g_on) v(xbias.in_b) v(xbias.in_n) v(xbias.off_l) v(xbias.on_l) v(xbias.x_off)
+ v(xbias.x_off_l) v(xbias.x_on) v(xbias.x_on_l) v(xbias.s_off) v(xbias.s_on)
.tran 5p 42n

.control
run

* Levels at rest, from the operating point, and 10 ns after each edge. off_h is the path shifter's and on_h
* the bias shifter's, each the output that drives a load.
meas tran on_low_dc_v find v(bias_on_h) at=0
meas tran on_l_low_dc_v find v(xbias.on_l) at=0
meas tran off_high_v find v(path_off_h) at=21.9n
meas tran on_low_v find v(bias_on_h) at=21.9n
meas tran off_low_v find v(path_off_h) at=31.9n
meas tran on_high_v find v(bias_on_h) at=31.9n

* Transition times, 10 to 90 % of each output's own swing
let off_swing = off_high_v - off_low_v
let on_swing = on_high_v - on_low_v
let off_90 = off_low_v + 0.9 * off_swing
let off_10 = off_low_v + 0.1 * off_swing
let on_90 = on_low_v + 0.9 * on_swing
let on_10 = on_low_v + 0.1 * on_swing
meas tran off_fall trig v(path_off_h) val=$&off_90 td=20n fall=1 targ v(path_off_h) val=$&off_10 td=20n fall=1
meas tran off_rise trig v(path_off_h) val=$&off_10 td=30n rise=1 targ v(path_off_h) val=$&off_90 td=30n rise=1
meas tran on_rise trig v(bias_on_h) val=$&on_10 td=20n rise=1 targ v(bias_on_h) val=$&on_90 td=20n rise=1
meas tran on_fall trig v(bias_on_h) val=$&on_90 td=30n fall=1 targ v(bias_on_h) val=$&on_10 td=30n fall=1

* Delays from the input's mid-level to each output's mid-level
let in_50 = 0.5 * v(vdd)[0]
let off_50 = off_low_v + 0.5 * off_swing
let on_50 = on_low_v + 0.5 * on_swing
meas tran off_fall_delay trig v(in) val=$&in_50 td=20n rise=1 targ v(path_off_h) val=$&off_50 td=20n fall=1
meas tran off_rise_delay trig v(in) val=$&in_50 td=30n fall=1 targ v(path_off_h) val=$&off_50 td=30n rise=1
meas tran on_rise_delay trig v(in_bias) val=$&in_50 td=20n rise=1 targ v(bias_on_h) val=$&on_50 td=20n rise=1
meas tran on_fall_delay trig v(in_bias) val=$&in_50 td=30n fall=1 targ v(bias_on_h) val=$&on_50 td=30n fall=1

* Supply currents of one shifter at rest, from the operating point, and avdd current in each state. The two
* shifters sit in the same state, so each draws half.
meas tran iavdd_rest find i(vavdd) at=0
meas tran ivdd_rest find i(vvdd) at=0
meas tran iavdd_on avg i(vavdd) from=28n to=31.9n
meas tran iavdd_off avg i(vavdd) from=18n to=21.9n

* Largest voltage between any two terminals of an sg13_hv device, over both shifters
let stress = 0
foreach side path bias
  let next = abs(v(x{$side}.off_l) - v(x{$side}.on_l))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(avdd) - v(x{$side}.off_l))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(avdd) - v(x{$side}.on_l))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(vdd) - v(x{$side}.x_off_l))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(x{$side}.in_n) - v(x{$side}.x_off_l))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(x{$side}.in_n) - v(vdd))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(vdd) - v(x{$side}.x_on_l))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(x{$side}.in_b) - v(x{$side}.x_on_l))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(x{$side}.in_b) - v(vdd))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(x{$side}.g_off) - v(x{$side}.x_off_l))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(x{$side}.off_l) - v(x{$side}.x_off_l))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(x{$side}.g_off) - v(x{$side}.off_l))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(x{$side}.g_on) - v(x{$side}.x_on_l))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(x{$side}.on_l) - v(x{$side}.x_on_l))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(x{$side}.g_on) - v(x{$side}.on_l))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v({$side}_off_h) - v(x{$side}.on_l))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(avdd) - v({$side}_off_h))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(x{$side}.off_l) - v({$side}_on_h))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(avdd) - v({$side}_on_h))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(vdd) - v(x{$side}.x_off))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(x{$side}.s_off) - v(x{$side}.x_off))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(x{$side}.s_off) - v(vdd))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(vdd) - v(x{$side}.x_on))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(x{$side}.s_on) - v(x{$side}.x_on))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(x{$side}.s_on) - v(vdd))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(x{$side}.g_off) - v(x{$side}.x_off))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v({$side}_off_h) - v(x{$side}.x_off))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(x{$side}.g_off) - v({$side}_off_h))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(x{$side}.g_on) - v(x{$side}.x_on))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v({$side}_on_h) - v(x{$side}.x_on))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(x{$side}.g_on) - v({$side}_on_h))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v({$side}_off_h) - v({$side}_on_h))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(x{$side}.off_l) - v(vdd))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v(x{$side}.on_l) - v(vdd))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v({$side}_off_h) - v(vdd))
  let stress = 0.5 * (stress + next + abs(stress - next))
  let next = abs(v({$side}_on_h) - v(vdd))
  let stress = 0.5 * (stress + next + abs(stress - next))
end
let next = abs(v(avdd) - v(vdd))
let stress = 0.5 * (stress + next + abs(stress - next))
meas tran hv_stress_v max stress from=0 to=42n
meas tran hv_static_on_v max stress from=28n to=31.9n
meas tran hv_static_off_v max stress from=18n to=21.9n

let off_fall_ns = off_fall * 1e9
let off_rise_ns = off_rise * 1e9
let on_rise_ns = on_rise * 1e9
let on_fall_ns = on_fall * 1e9
let off_fall_delay_ns = off_fall_delay * 1e9
let off_rise_delay_ns = off_rise_delay * 1e9
let on_rise_delay_ns = on_rise_delay * 1e9
let on_fall_delay_ns = on_fall_delay * 1e9
let iavdd_rest_na = -0.5 * iavdd_rest * 1e9
let ivdd_rest_na = -0.5 * ivdd_rest * 1e9
let iavdd_on_ua = -0.5 * iavdd_on * 1e6
let iavdd_off_ua = -0.5 * iavdd_off * 1e6
print off_fall_ns off_rise_ns on_rise_ns on_fall_ns off_fall_delay_ns off_rise_delay_ns on_rise_delay_ns on_fall_delay_ns
print off_high_v off_low_v on_high_v on_low_v on_low_dc_v on_l_low_dc_v
print iavdd_rest_na ivdd_rest_na iavdd_on_ua iavdd_off_ua
.endc
.end
