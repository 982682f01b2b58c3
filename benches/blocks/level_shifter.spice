abemux_level_shifter edges, levels and device stress
.include ../../spice/abemux_level_shifter.spice

Vvdd vdd 0 {vdd}
Vavdd avdd 0 {avdd}
Vvdd_drive vdd_drive 0 {vdd}

* Input from a clamp cell, as in the power gate
Vin drive 0 PULSE(0 {vdd} 2n 100p 100p 9.9n 20n)
Xdrive in drive vdd_drive vdd_drive 0 sg13g2_and2_1

Xdut in off_h on_h vdd avdd 0 abemux_level_shifter

* Eight stack enable gates and their wire on each output
Coff_gates off_h 0 160f
Coff_wire off_h 0 30f
Con_gates on_h 0 160f
Con_wire on_h 0 30f

.save v(in) v(off_h) v(on_h) v(vdd) v(avdd) i(vavdd) i(vvdd)
+ v(xdut.g_off) v(xdut.g_on) v(xdut.in_b) v(xdut.in_n) v(xdut.off_l) v(xdut.on_l) v(xdut.x_off) v(xdut.x_off_l) v(xdut.x_on) v(xdut.x_on_l) v(xdut.s_off) v(xdut.s_on)
.tran 5p 42n

.control
run

* Levels at rest, from the operating point, and 10 ns after each edge
meas tran on_low_dc_v find v(on_h) at=0
meas tran on_l_low_dc_v find v(xdut.on_l) at=0
meas tran off_high_v find v(off_h) at=21.9n
meas tran on_low_v find v(on_h) at=21.9n
meas tran off_low_v find v(off_h) at=31.9n
meas tran on_high_v find v(on_h) at=31.9n

* Transition times, 10 to 90 % of each output's own swing
let off_swing = off_high_v - off_low_v
let on_swing = on_high_v - on_low_v
let off_90 = off_low_v + 0.9 * off_swing
let off_10 = off_low_v + 0.1 * off_swing
let on_90 = on_low_v + 0.9 * on_swing
let on_10 = on_low_v + 0.1 * on_swing
meas tran off_fall trig v(off_h) val=$&off_90 td=20n fall=1 targ v(off_h) val=$&off_10 td=20n fall=1
meas tran off_rise trig v(off_h) val=$&off_10 td=30n rise=1 targ v(off_h) val=$&off_90 td=30n rise=1
meas tran on_rise trig v(on_h) val=$&on_10 td=20n rise=1 targ v(on_h) val=$&on_90 td=20n rise=1
meas tran on_fall trig v(on_h) val=$&on_90 td=30n fall=1 targ v(on_h) val=$&on_10 td=30n fall=1

* Delays from the input's mid-level to each output's mid-level
let in_50 = 0.5 * v(vdd)[0]
let off_50 = off_low_v + 0.5 * off_swing
let on_50 = on_low_v + 0.5 * on_swing
meas tran off_fall_delay trig v(in) val=$&in_50 td=20n rise=1 targ v(off_h) val=$&off_50 td=20n fall=1
meas tran off_rise_delay trig v(in) val=$&in_50 td=30n fall=1 targ v(off_h) val=$&off_50 td=30n rise=1

* Supply currents at rest, from the operating point, and avdd current in each state
meas tran iavdd_rest find i(vavdd) at=0
meas tran ivdd_rest find i(vvdd) at=0
meas tran iavdd_on avg i(vavdd) from=28n to=31.9n
meas tran iavdd_off avg i(vavdd) from=18n to=21.9n

* Largest voltage between any two terminals of an sg13_hv device
let stress = abs(v(xdut.off_l) - v(xdut.on_l))
let next = abs(v(avdd) - v(xdut.off_l))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(avdd) - v(xdut.on_l))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(vdd) - v(xdut.x_off_l))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(xdut.in_n) - v(xdut.x_off_l))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(xdut.in_n) - v(vdd))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(vdd) - v(xdut.x_on_l))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(xdut.in_b) - v(xdut.x_on_l))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(xdut.in_b) - v(vdd))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(xdut.g_off) - v(xdut.x_off_l))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(xdut.off_l) - v(xdut.x_off_l))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(xdut.g_off) - v(xdut.off_l))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(xdut.g_on) - v(xdut.x_on_l))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(xdut.on_l) - v(xdut.x_on_l))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(xdut.g_on) - v(xdut.on_l))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(off_h) - v(xdut.on_l))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(avdd) - v(off_h))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(xdut.off_l) - v(on_h))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(avdd) - v(on_h))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(vdd) - v(xdut.x_off))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(xdut.s_off) - v(xdut.x_off))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(xdut.s_off) - v(vdd))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(vdd) - v(xdut.x_on))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(xdut.s_on) - v(xdut.x_on))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(xdut.s_on) - v(vdd))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(xdut.g_off) - v(xdut.x_off))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(off_h) - v(xdut.x_off))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(xdut.g_off) - v(off_h))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(xdut.g_on) - v(xdut.x_on))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(on_h) - v(xdut.x_on))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(xdut.g_on) - v(on_h))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(off_h) - v(on_h))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(avdd) - v(vdd))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(xdut.off_l) - v(vdd))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(xdut.on_l) - v(vdd))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(off_h) - v(vdd))
let stress = 0.5 * (stress + next + abs(stress - next))
let next = abs(v(on_h) - v(vdd))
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
let iavdd_rest_na = -iavdd_rest * 1e9
let ivdd_rest_na = -ivdd_rest * 1e9
let iavdd_on_ua = -iavdd_on * 1e6
let iavdd_off_ua = -iavdd_off * 1e6
print off_fall_ns off_rise_ns on_rise_ns on_fall_ns off_fall_delay_ns off_rise_delay_ns
print off_high_v off_low_v on_high_v on_low_v on_low_dc_v on_l_low_dc_v
print iavdd_rest_na ivdd_rest_na iavdd_on_ua iavdd_off_ua
.endc
.end
