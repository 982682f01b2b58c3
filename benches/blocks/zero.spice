Abemux zero block with 1 pF loads and the off paths' output switches
.include ../../spice/abemux_zero.spice

* Output switches of both paths as zero mode leaves them: S2 off, midpoint shunted
.subckt off_paths out vdd vss
XS2A out vss mid_a vss sg13_lv_nmos w=64u l=0.13u ng=16
XSHA mid_a vdd vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XS2B out vss mid_b vss sg13_lv_nmos w=64u l=0.13u ng=16
XSHB mid_b vdd vss vss sg13_lv_nmos w=8u l=0.13u ng=2
.ends

* Block with its loads, controls from kit buffers
.subckt zero_fixture outp outn zero_on shunt_a_on shunt_b_on vdd bench
xzero zero_en zero_on bench 0 sg13g2_buf_1
xshunt_a shunt_a shunt_a_on bench 0 sg13g2_buf_1
xshunt_b shunt_b shunt_b_on bench 0 sg13g2_buf_1
xdut outp outn zero_en shunt_a shunt_b vdd 0 abemux_zero
cloadp outp 0 1p
cloadn outn 0 1p
cwirep outp 0 100f ; wire estimate, output strap and route to the converter
cwiren outn 0 100f ; wire estimate, output strap and route to the converter
xoffp outp bench 0 off_paths
xoffn outn bench 0 off_paths
.ends

vbench bench 0 {vdd}
vlow low 0 0
vzero_late zero_late 0 pwl(0 0 2n 0 2.1n {vdd} 90n {vdd} 90.1n 0)
vshunt_late shunt_late 0 pwl(0 0 7n 0 7.1n {vdd})

* Zero mode held from the start, for the settled figures and the current
vvdd_hold vdd_hold 0 {vdd}
xhold outp_hold outn_hold bench bench bench vdd_hold bench zero_fixture

* Wake-up straight into zero mode: outputs leaked to 0 V, shunts up, zero_en last
vvdd_wake vdd_wake 0 {vdd}
xwake outp_wake outn_wake zero_late bench bench vdd_wake bench zero_fixture
.ic v(outp_wake)=0 v(outn_wake)=0

* Changeover from a path: zero_en first, shunts one interlock later
vvdd_wide vdd_wide 0 {vdd}
xwide outp_wide outn_wide zero_late shunt_late shunt_late vdd_wide bench zero_fixture
.ic v(outp_wide)=0.7 v(outn_wide)=0.2
vvdd_high vdd_high 0 {vdd}
xhigh outp_high outn_high zero_late shunt_late shunt_late vdd_high bench zero_fixture
.ic v(outp_high)=0.7 v(outn_high)=0.6
vvdd_low vdd_low 0 {vdd}
xlow outp_low outn_low zero_late shunt_late shunt_late vdd_low bench zero_fixture
.ic v(outp_low)=0.2 v(outn_low)=0.3

* Power-down: zero_en low, shunts up
vvdd_off vdd_off 0 {vdd}
xoff outp_off outn_off low bench bench vdd_off bench zero_fixture

* Zero off with a path on, outputs driven differentially at three levels
.subckt cap_fixture outp outn vdd bench
xzero zero_en 0 bench 0 sg13g2_buf_1
xshunt_a shunt_a 0 bench 0 sg13g2_buf_1
xshunt_b shunt_b 0 bench 0 sg13g2_buf_1
xdut outp outn zero_en shunt_a shunt_b vdd 0 abemux_zero
.ends
vvdd_cap vdd_cap 0 {vdd}
vp_low outp_low_c 0 dc 0.2 ac 0.5
vn_low outn_low_c 0 dc 0.2 ac 0.5 180
xcap_low outp_low_c outn_low_c vdd_cap bench cap_fixture
vp_mid outp_mid_c 0 dc 0.45 ac 0.5
vn_mid outn_mid_c 0 dc 0.45 ac 0.5 180
xcap_mid outp_mid_c outn_mid_c vdd_cap bench cap_fixture
vp_high outp_high_c 0 dc 0.7 ac 0.5
vn_high outn_high_c 0 dc 0.7 ac 0.5 180
xcap_high outp_high_c outn_high_c vdd_cap bench cap_fixture

.control
* Added capacitance of each output, counting the join switch twice as differential drive does
ac lin 1 100meg 100meg
let scale = 1e15 / (2 * pi * 100e6)
let c_low_p = abs(imag(i(vp_low))) * scale / 0.5
let c_low_n = abs(imag(i(vn_low))) * scale / 0.5
let c_mid_p = abs(imag(i(vp_mid))) * scale / 0.5
let c_mid_n = abs(imag(i(vn_mid))) * scale / 0.5
let c_high_p = abs(imag(i(vp_high))) * scale / 0.5
let c_high_n = abs(imag(i(vn_high))) * scale / 0.5
let added_ff = max(max(max(c_low_p, c_low_n), max(c_mid_p, c_mid_n)), max(c_high_p, c_high_n))
print c_low_p c_low_n c_mid_p c_mid_n c_high_p c_high_n
print added_ff

save bench outp_hold outn_hold outp_wake outn_wake outp_wide outn_wide outp_high outn_high outp_low outn_low
+ xwake.zero_en xwake.xdut.on xwide.xdut.on xhigh.xdut.on xlow.xdut.on xhold.xdut.zero
+ i(vvdd_hold) i(vvdd_off)
tran 10p 100n 0 20p

* Settled zero mode
meas tran p_end find v(outp_hold) at=100n
meas tran n_end find v(outn_hold) at=100n
meas tran supply_end find i(vvdd_hold) at=100n
meas tran off_end find i(vvdd_off) at=100n
let offset_mv = 1e3 * abs(p_end - n_end)
let common_mode_error_mv = 1e3 * abs(0.5 * (p_end + n_end) - 0.45)
let current_ua = -1e6 * supply_end
let pd_current_na = -1e9 * off_end
print offset_mv common_mode_error_mv current_ua pd_current_na

let half = 0.5 * mean(v(bench))

* Switches open after the fall of zero_en
meas tran zero_off when v(xwake.zero_en)=$&half fall=1
meas tran switch_off when v(xwake.xdut.on)=$&half fall=1
let open_ns = 1e9 * (switch_off - zero_off)
print open_ns

* Settling from the switches' enable into both bands, before zero_en falls at 90 ns
* Each copy's last moment outside either band is taken from its whole waveform. A copy that never
* settles reads 80 ns or more.
meas tran on_wake when v(xwake.xdut.on)=$&half rise=1
let cm_wake = abs(0.5 * (v(outp_wake) + v(outn_wake)) - 0.45) gt 0.05
let diff_wake = abs(v(outp_wake) - v(outn_wake)) gt 1e-4
let last_wake = vecmax(time * ((cm_wake + diff_wake) gt 0) * (time lt 90n))
meas tran on_wide when v(xwide.xdut.on)=$&half rise=1
let cm_wide = abs(0.5 * (v(outp_wide) + v(outn_wide)) - 0.45) gt 0.05
let diff_wide = abs(v(outp_wide) - v(outn_wide)) gt 1e-4
let last_wide = vecmax(time * ((cm_wide + diff_wide) gt 0) * (time lt 90n))
meas tran on_high when v(xhigh.xdut.on)=$&half rise=1
let cm_high = abs(0.5 * (v(outp_high) + v(outn_high)) - 0.45) gt 0.05
let diff_high = abs(v(outp_high) - v(outn_high)) gt 1e-4
let last_high = vecmax(time * ((cm_high + diff_high) gt 0) * (time lt 90n))
meas tran on_low when v(xlow.xdut.on)=$&half rise=1
let cm_low = abs(0.5 * (v(outp_low) + v(outn_low)) - 0.45) gt 0.05
let diff_low = abs(v(outp_low) - v(outn_low)) gt 1e-4
let last_low = vecmax(time * ((cm_low + diff_low) gt 0) * (time lt 90n))
let settle_ns = 1e9 * (max(last_wake, on_wake) - on_wake)
let settle_wide_ns = 1e9 * (max(last_wide, on_wide) - on_wide)
let settle_high_ns = 1e9 * (max(last_high, on_high) - on_high)
let settle_low_ns = 1e9 * (max(last_low, on_low) - on_low)
print settle_ns settle_wide_ns settle_high_ns settle_low_ns

set wr_singlescale
set wr_vecnames
wrdata zero.txt v(outp_wake) v(outn_wake) v(outp_wide) v(outn_wide) v(outp_high) v(outn_high)
+ v(outp_low) v(outn_low) v(xhold.xdut.zero)
.endc
.end
