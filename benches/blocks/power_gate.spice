abemux_power_gate wake, reset release, clamps and power-down current
.include ../../spice/abemux_power_gate.spice

* Load of the sequencer's size on its rail: 19 flip-flops toggling every cycle,
* a clock buffer and 40 gates, so the rail current is above the real one.
.subckt sequencer_load clk rst q1 q2 q3 q4 vdd vss
Xclock_buffer clk_b clk vdd vss sg13g2_buf_4
Xreset_inverter rst_n rst vdd vss sg13g2_inv_1
Xflop1 q1 qn1 clk_b qn1 rst_n vdd vss sg13g2_dfrbp_1
Xflop2 q2 qn2 clk_b qn2 rst_n vdd vss sg13g2_dfrbp_1
Xflop3 q3 qn3 clk_b qn3 rst_n vdd vss sg13g2_dfrbp_1
Xflop4 q4 qn4 clk_b qn4 rst_n vdd vss sg13g2_dfrbp_1
Xflop5 q5 qn5 clk_b qn5 rst_n vdd vss sg13g2_dfrbp_1
Xflop6 q6 qn6 clk_b qn6 rst_n vdd vss sg13g2_dfrbp_1
Xflop7 q7 qn7 clk_b qn7 rst_n vdd vss sg13g2_dfrbp_1
Xflop8 q8 qn8 clk_b qn8 rst_n vdd vss sg13g2_dfrbp_1
Xflop9 q9 qn9 clk_b qn9 rst_n vdd vss sg13g2_dfrbp_1
Xflop10 q10 qn10 clk_b qn10 rst_n vdd vss sg13g2_dfrbp_1
Xflop11 q11 qn11 clk_b qn11 rst_n vdd vss sg13g2_dfrbp_1
Xflop12 q12 qn12 clk_b qn12 rst_n vdd vss sg13g2_dfrbp_1
Xflop13 q13 qn13 clk_b qn13 rst_n vdd vss sg13g2_dfrbp_1
Xflop14 q14 qn14 clk_b qn14 rst_n vdd vss sg13g2_dfrbp_1
Xflop15 q15 qn15 clk_b qn15 rst_n vdd vss sg13g2_dfrbp_1
Xflop16 q16 qn16 clk_b qn16 rst_n vdd vss sg13g2_dfrbp_1
Xflop17 q17 qn17 clk_b qn17 rst_n vdd vss sg13g2_dfrbp_1
Xflop18 q18 qn18 clk_b qn18 rst_n vdd vss sg13g2_dfrbp_1
Xflop19 q19 qn19 clk_b qn19 rst_n vdd vss sg13g2_dfrbp_1
Xgate1 g1 q1 qn2 vdd vss sg13g2_nand2_1
Xinv1 h1 g1 vdd vss sg13g2_inv_1
Xgate2 g2 q2 qn3 vdd vss sg13g2_nand2_1
Xinv2 h2 g2 vdd vss sg13g2_inv_1
Xgate3 g3 q3 qn4 vdd vss sg13g2_nand2_1
Xinv3 h3 g3 vdd vss sg13g2_inv_1
Xgate4 g4 q4 qn5 vdd vss sg13g2_nand2_1
Xinv4 h4 g4 vdd vss sg13g2_inv_1
Xgate5 g5 q5 qn6 vdd vss sg13g2_nand2_1
Xinv5 h5 g5 vdd vss sg13g2_inv_1
Xgate6 g6 q6 qn7 vdd vss sg13g2_nand2_1
Xinv6 h6 g6 vdd vss sg13g2_inv_1
Xgate7 g7 q7 qn8 vdd vss sg13g2_nand2_1
Xinv7 h7 g7 vdd vss sg13g2_inv_1
Xgate8 g8 q8 qn9 vdd vss sg13g2_nand2_1
Xinv8 h8 g8 vdd vss sg13g2_inv_1
Xgate9 g9 q9 qn10 vdd vss sg13g2_nand2_1
Xinv9 h9 g9 vdd vss sg13g2_inv_1
Xgate10 g10 q10 qn11 vdd vss sg13g2_nand2_1
Xinv10 h10 g10 vdd vss sg13g2_inv_1
Xgate11 g11 q11 qn12 vdd vss sg13g2_nand2_1
Xinv11 h11 g11 vdd vss sg13g2_inv_1
Xgate12 g12 q12 qn13 vdd vss sg13g2_nand2_1
Xinv12 h12 g12 vdd vss sg13g2_inv_1
Xgate13 g13 q13 qn14 vdd vss sg13g2_nand2_1
Xinv13 h13 g13 vdd vss sg13g2_inv_1
Xgate14 g14 q14 qn15 vdd vss sg13g2_nand2_1
Xinv14 h14 g14 vdd vss sg13g2_inv_1
Xgate15 g15 q15 qn16 vdd vss sg13g2_nand2_1
Xinv15 h15 g15 vdd vss sg13g2_inv_1
Xgate16 g16 q16 qn17 vdd vss sg13g2_nand2_1
Xinv16 h16 g16 vdd vss sg13g2_inv_1
Xgate17 g17 q17 qn18 vdd vss sg13g2_nand2_1
Xinv17 h17 g17 vdd vss sg13g2_inv_1
Xgate18 g18 q18 qn19 vdd vss sg13g2_nand2_1
Xinv18 h18 g18 vdd vss sg13g2_inv_1
Xgate19 g19 q19 qn1 vdd vss sg13g2_nand2_1
Xinv19 h19 g19 vdd vss sg13g2_inv_1
Xbuf1 b1 h1 vdd vss sg13g2_buf_1
Xbuf2 b2 h2 vdd vss sg13g2_buf_1
.ends

Vvdd vdd 0 {vdd}
Vvdd_wake vdd_wake 0 {vdd}
Vvdd_float vdd_float 0 {vdd}
Vvdd_driven vdd_driven 0 {vdd}
Vvdd_mid vdd_mid 0 {vdd}
Vvdd_leak vdd_leak 0 {vdd}

* Power-down pin: high, low from 100 ns to 300 ns, then high again
Vpd pd 0 PWL(0 {vdd} 100n {vdd} 100.1n 0 300n 0 300.1n {vdd})

* 100 MHz clock, running from 120 ns to 280 ns
Vclock_free clock_free 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
Vclock_enable clock_enable 0 PWL(0 0 120n 0 120.1n {vdd} 280n {vdd} 280.1n 0)
Xclock clock clock_free clock_enable vdd 0 sg13g2_and2_1

* Wake-up with the sequencer load
Xwake pd q1 q2 q3 q4 q1 q2 q4 q3 src_en_a_w sink_en_a_w shunt_a_w src_en_b_w sink_en_b_w shunt_b_w zero_en_w ready_w
+ rst_w bias_en_w rail_w vdd_wake 0 abemux_power_gate
Vrail_sense rail_w rail_load 0
Xload clock rst_w q1 q2 q3 q4 rail_load 0 sequencer_load
Csrc_a_w src_en_a_w 0 50f
Csink_a_w sink_en_a_w 0 30f
Cshunt_a_w shunt_a_w 0 30f
Csrc_b_w src_en_b_w 0 50f
Csink_b_w sink_en_b_w 0 30f
Cshunt_b_w shunt_b_w 0 30f
Czero_w zero_en_w 0 30f
Cready_w ready_w 0 20f
Cbias_w bias_en_w 0 50f

* Sequencer outputs floating, through 1 Gohm to vss
Xfloat pd fa1 fa2 fa3 fa4 fa5 fa6 fa8 fa7 src_en_a_f sink_en_a_f shunt_a_f src_en_b_f sink_en_b_f shunt_b_f zero_en_f ready_f
+ rst_f bias_en_f rail_f vdd_float 0 abemux_power_gate
Rfa1 fa1 0 1G
Rfa2 fa2 0 1G
Rfa3 fa3 0 1G
Rfa4 fa4 0 1G
Rfa5 fa5 0 1G
Rfa6 fa6 0 1G
Rfa7 fa7 0 1G
Rfa8 fa8 0 1G
Crail_f rail_f 0 2p
Csrc_a_f src_en_a_f 0 50f
Csink_a_f sink_en_a_f 0 30f
Cshunt_a_f shunt_a_f 0 30f
Csrc_b_f src_en_b_f 0 50f
Csink_b_f sink_en_b_f 0 30f
Cshunt_b_f shunt_b_f 0 30f
Czero_f zero_en_f 0 30f
Cready_f ready_f 0 20f

* Sequencer outputs held at mid-rail through 1 Gohm, for the current under pd
Vhalf half 0 {vdd / 2}
Xmid pd ma1 ma2 ma3 ma4 ma5 ma6 ma8 ma7 src_en_a_m sink_en_a_m shunt_a_m src_en_b_m sink_en_b_m shunt_b_m zero_en_m ready_m
+ rst_m bias_en_m rail_m vdd_mid 0 abemux_power_gate
Rma1 ma1 half 1G
Rma2 ma2 half 1G
Rma3 ma3 half 1G
Rma4 ma4 half 1G
Rma5 ma5 half 1G
Rma6 ma6 half 1G
Rma7 ma7 half 1G
Rma8 ma8 half 1G
Crail_m rail_m 0 2p
Cready_m ready_m 0 20f

* Sequencer outputs driven to their on state
Xdriven pd vdd vdd 0 vdd vdd 0 vdd vdd src_en_a_d sink_en_a_d shunt_a_d src_en_b_d sink_en_b_d shunt_b_d zero_en_d ready_d
+ rst_d bias_en_d rail_d vdd_driven 0 abemux_power_gate
Crail_d rail_d 0 2p
Csrc_a_d src_en_a_d 0 50f
Csink_a_d sink_en_a_d 0 30f
Cshunt_a_d shunt_a_d 0 30f
Csrc_b_d src_en_b_d 0 50f
Csink_b_d sink_en_b_d 0 30f
Cshunt_b_d shunt_b_d 0 30f
Czero_d zero_en_d 0 30f
Cready_d ready_d 0 20f

* Header leakage into a rail held at 0 V
Xleak vdd 0 0 0 0 0 0 0 0 src_en_a_l sink_en_a_l shunt_a_l src_en_b_l sink_en_b_l shunt_b_l zero_en_l ready_l
+ rst_l bias_en_l rail_l vdd_leak 0 abemux_power_gate
Vrail_leak rail_l 0 0
Cready_l ready_l 0 20f

.save v(pd) v(rst_w) v(rail_w) v(rail_load) i(vrail_sense) i(vvdd_wake) v(bias_en_w)
+ v(rst_f) v(src_en_a_f) v(sink_en_a_f) v(shunt_a_f) v(src_en_b_f) v(sink_en_b_f) v(shunt_b_f) v(zero_en_f) v(ready_f)
+ v(rst_d) v(src_en_a_d) v(sink_en_a_d) v(shunt_a_d) v(src_en_b_d) v(sink_en_b_d) v(shunt_b_d) v(zero_en_d) v(ready_d)
+ i(vvdd_float) i(vvdd_mid) i(vvdd_driven) i(vvdd_leak) i(vrail_leak)
.tran 100p 700n

.control
run
let supply = v(pd)[0]
let half_supply = 0.5 * supply
let rail_90 = 0.9 * supply

* Wake: rail rise, reset release, and the rail level at release
meas tran rail_rise trig v(pd) val=$&half_supply fall=1 targ v(rail_w) val=$&rail_90 rise=1
meas tran rst_release trig v(pd) val=$&half_supply fall=1 targ v(rst_w) val=$&half_supply fall=1
meas tran rail_at_release find v(rail_w) when v(rst_w)=$&half_supply fall=1
meas tran rst_assert trig v(pd) val=$&half_supply rise=1 targ v(rst_w) val=$&half_supply rise=1
meas tran bias_en_delay trig v(pd) val=$&half_supply fall=1 targ v(bias_en_w) val=$&half_supply rise=1

* Rail droop and current with the clock running
meas tran rail_min min v(rail_load) from=130n to=280n
meas tran rail_mean avg v(rail_load) from=130n to=280n
meas tran rail_current avg i(vrail_sense) from=130n to=280n
meas tran rail_current_peak max i(vrail_sense) from=130n to=280n

* Clamps while rst is high: the largest departure of any output from its off state.
* The window closes as rst starts to fall and opens again 1 ns after pd rises, once the
* clamp cells have switched.
meas tran release_f when v(rst_f)=$&rail_90 fall=1
meas tran release_d when v(rst_d)=$&rail_90 fall=1
let held_f = (time lt release_f) + (time gt 301n)
let worst = v(src_en_a_f)
let next = v(sink_en_a_f)
let worst = 0.5 * (worst + next + abs(worst - next))
let next = supply - v(shunt_a_f)
let worst = 0.5 * (worst + next + abs(worst - next))
let next = v(src_en_b_f)
let worst = 0.5 * (worst + next + abs(worst - next))
let next = v(sink_en_b_f)
let worst = 0.5 * (worst + next + abs(worst - next))
let next = supply - v(shunt_b_f)
let worst = 0.5 * (worst + next + abs(worst - next))
let next = v(zero_en_f)
let worst = 0.5 * (worst + next + abs(worst - next))
let next = v(ready_f)
let worst = 0.5 * (worst + next + abs(worst - next))
let float_departure = worst * held_f
meas tran clamp_float_v max float_departure from=0 to=700n

let held_d = (time lt release_d) + (time gt 301n)
let worst = v(src_en_a_d)
let next = v(sink_en_a_d)
let worst = 0.5 * (worst + next + abs(worst - next))
let next = supply - v(shunt_a_d)
let worst = 0.5 * (worst + next + abs(worst - next))
let next = v(src_en_b_d)
let worst = 0.5 * (worst + next + abs(worst - next))
let next = v(sink_en_b_d)
let worst = 0.5 * (worst + next + abs(worst - next))
let next = supply - v(shunt_b_d)
let worst = 0.5 * (worst + next + abs(worst - next))
let next = v(zero_en_d)
let worst = 0.5 * (worst + next + abs(worst - next))
let next = v(ready_d)
let worst = 0.5 * (worst + next + abs(worst - next))
let driven_departure = worst * held_d
meas tran clamp_driven_v max driven_departure from=0 to=700n

* Driven outputs pass once rst is released: the lowest on level
let worst = v(src_en_a_d)
let next = v(sink_en_a_d)
let worst = 0.5 * (worst + next - abs(worst - next))
let next = supply - v(shunt_a_d)
let worst = 0.5 * (worst + next - abs(worst - next))
let next = v(zero_en_d)
let worst = 0.5 * (worst + next - abs(worst - next))
let next = v(ready_d)
let worst = 0.5 * (worst + next - abs(worst - next))
meas tran driven_on_v find worst at=290n

* Current under pd, settled, with the clock stopped
meas tran pd_current_wake avg i(vvdd_wake) from=600n to=700n
meas tran pd_current_float avg i(vvdd_float) from=600n to=700n
meas tran pd_current_mid avg i(vvdd_mid) from=600n to=700n
meas tran pd_current_driven avg i(vvdd_driven) from=600n to=700n
meas tran header_leak avg i(vrail_leak) from=600n to=700n

let rail_rise_ns = rail_rise * 1e9
let rst_release_ns = rst_release * 1e9
let rst_assert_ns = rst_assert * 1e9
let bias_en_delay_ns = bias_en_delay * 1e9
let rail_at_release_pct = 100 * rail_at_release / supply
let droop_peak_mv = 1000 * (supply - rail_min)
let droop_mean_mv = 1000 * (supply - rail_mean)
let rail_current_ua = rail_current * 1e6
let rail_current_peak_ua = rail_current_peak * 1e6
let pd_current_na = -pd_current_wake * 1e9
let pd_current_float_na = -pd_current_float * 1e9
let pd_current_mid_na = -pd_current_mid * 1e9
let pd_current_driven_na = -pd_current_driven * 1e9
let header_leak_na = header_leak * 1e9
print rail_rise_ns rst_release_ns rst_assert_ns bias_en_delay_ns rail_at_release_pct
print droop_peak_mv droop_mean_mv rail_current_ua rail_current_peak_ua
print pd_current_na pd_current_float_na pd_current_mid_na pd_current_driven_na header_leak_na
.endc
.end
