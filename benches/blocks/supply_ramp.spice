abemux_level_shifter rest state while the supplies ramp in either order
.include ../../spice/abemux_level_shifter.spice

* avdd first, then vdd, each over 1 us
Vavdd_a avdd_a 0 PWL(0 0 0.2u 0 1.2u {avdd})
Vvdd_a vdd_a 0 PWL(0 0 2.2u 0 3.2u {vdd})
Xlow_a 0 off_low_a on_low_a vdd_a avdd_a 0 abemux_level_shifter
Xfollow_a vdd_a off_follow_a on_follow_a vdd_a avdd_a 0 abemux_level_shifter

* vdd first, then avdd
Vvdd_v vdd_v 0 PWL(0 0 0.2u 0 1.2u {vdd})
Vavdd_v avdd_v 0 PWL(0 0 2.2u 0 3.2u {avdd})
Xlow_v 0 off_low_v on_low_v vdd_v avdd_v 0 abemux_level_shifter
Xfollow_v vdd_v off_follow_v on_follow_v vdd_v avdd_v 0 abemux_level_shifter

* Eight stack enable gates and their wire on each output
Coff_low_a off_low_a 0 190f
Con_low_a on_low_a 0 190f
Coff_follow_a off_follow_a 0 190f
Con_follow_a on_follow_a 0 190f
Coff_low_v off_low_v 0 190f
Con_low_v on_low_v 0 190f
Coff_follow_v off_follow_v 0 190f
Con_follow_v on_follow_v 0 190f

.save v(avdd_a) v(vdd_a) v(avdd_v) v(vdd_v) v(off_low_a) v(on_low_a) v(off_follow_a) v(on_follow_a)
+ v(off_low_v) v(on_low_v) v(off_follow_v) v(on_follow_v)
.tran 1n 4u uic

.control
run

* Window: avdd above 2.0 V, where the latch has resolved
let up_a = v(avdd_a) gt 2.0
let up_v = v(avdd_v) gt 2.0

* Smallest margin of off_h above 0.9 avdd in each window, positive while off_h is high
let margin = (v(off_low_a) - 0.9 * v(avdd_a)) * up_a + 10 * (1 - up_a)
let avdd_first_low_margin_v = vecmin(margin)
let margin = (v(off_low_v) - 0.9 * v(avdd_v)) * up_v + 10 * (1 - up_v)
let vdd_first_low_margin_v = vecmin(margin)

* With in following vdd the shifter turns on once vdd passes its trip level
* The last levels: off_h high with in low, low with in high, on_h low with in low
meas tran avdd_first_trip_vdd_v find v(vdd_a) when v(off_follow_a)=v(on_follow_a) td=1.3u
meas tran vdd_first_follow_end_v find v(off_follow_v) at=3.99u
meas tran avdd_first_follow_end_v find v(off_follow_a) at=3.99u
meas tran avdd_first_low_end_v find v(off_low_a) at=3.99u
meas tran vdd_first_low_end_v find v(off_low_v) at=3.99u
meas tran vdd_first_on_low_end_v find v(on_low_v) at=3.99u
meas tran avdd_first_on_low_end_v find v(on_low_a) at=3.99u

* Worst of the two orders
let off_margin_v = 0.5 * (avdd_first_low_margin_v + vdd_first_low_margin_v - abs(avdd_first_low_margin_v - vdd_first_low_margin_v))
print avdd_first_low_margin_v vdd_first_low_margin_v off_margin_v
.endc
.end
