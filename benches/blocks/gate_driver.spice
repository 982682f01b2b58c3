abemux_gate_driver edges into the estimated switch loads, and the waits of discharge and shunt
.include ../../spice/abemux_gate_driver.spice

Vvdd vdd 0 {vdd}

* Inputs from clamp cells, as in the power gate. shunt_en is the complement of src_en, as under pd,
* where the power gate raises it together with the fall of src_en.
Vsrc src_drive 0 PULSE(0 {vdd} 2n 100p 100p 9.9n 60n)
Vsink sink_drive 0 PULSE(0 {vdd} 4n 100p 100p 7.9n 60n)
Vshunt shunt_drive 0 PULSE({vdd} 0 2n 100p 100p 9.9n 60n)
Xsrc src_en src_drive vdd vdd 0 sg13g2_and2_1
Xsink sink_en sink_drive vdd vdd 0 sg13g2_and2_1
Xshunt shunt_en shunt_drive vdd vdd 0 sg13g2_and2_1

Xdut src_en sink_en shunt_en discharge sink shunt vdd 0 abemux_gate_driver

* Estimated loads of the four switch cells. This bench leaves out the drawn core.
Cdischarge discharge 0 300f
Csink sink 0 300f
Cshunt shunt 0 300f

.save v(vdd) v(src_en) v(sink_en) v(shunt_en) v(discharge) v(sink) v(shunt) i(vvdd)
.tran 5p 64n

.control
run
let supply = v(vdd)[0]
let low_10 = 0.1 * supply
let high_90 = 0.9 * supply
let half_supply = 0.5 * supply

* 10 to 90 % edges on each line, after the first rise of src_en
meas tran discharge_fall trig v(discharge) val=$&high_90 fall=1 td=1n targ v(discharge) val=$&low_10 fall=1 td=1n
meas tran discharge_rise trig v(discharge) val=$&low_10 rise=1 td=3n targ v(discharge) val=$&high_90 rise=1 td=3n
meas tran sink_rise trig v(sink) val=$&low_10 rise=1 targ v(sink) val=$&high_90 rise=1
meas tran sink_fall trig v(sink) val=$&high_90 fall=1 targ v(sink) val=$&low_10 fall=1
meas tran shunt_fall trig v(shunt) val=$&high_90 fall=1 td=1n targ v(shunt) val=$&low_10 fall=1 td=1n
meas tran shunt_rise trig v(shunt) val=$&low_10 rise=1 td=3n targ v(shunt) val=$&high_90 rise=1 td=3n

* Delays from each input's mid-level
meas tran discharge_delay trig v(src_en) val=$&half_supply rise=1 targ v(discharge) val=$&half_supply fall=1 td=1n
meas tran sink_delay trig v(sink_en) val=$&half_supply rise=1 targ v(sink) val=$&half_supply rise=1
meas tran shunt_delay trig v(src_en) val=$&half_supply rise=1 targ v(shunt) val=$&half_supply fall=1 td=1n

* Waits after src_en falls: the sinks stay on until the discharge starts, then the shunt comes on once the
* gates are down
meas tran sink_hold trig v(src_en) val=$&half_supply fall=1 targ v(sink) val=$&half_supply fall=1
meas tran discharge_wait trig v(src_en) val=$&half_supply fall=1 targ v(discharge) val=$&half_supply rise=1 td=3n
meas tran shunt_wait trig v(src_en) val=$&half_supply fall=1 targ v(shunt) val=$&half_supply rise=1 td=3n

* Levels, each line's polarity
meas tran discharge_high_v find v(discharge) at=1.9n
meas tran discharge_low_v find v(discharge) at=11.9n
meas tran sink_high_v find v(sink) at=11.9n
meas tran shunt_low_v find v(shunt) at=11.9n
meas tran shunt_high_v find v(shunt) at=61.9n

let discharge_fall_ns = discharge_fall * 1e9
let discharge_rise_ns = discharge_rise * 1e9
let sink_rise_ns = sink_rise * 1e9
let sink_fall_ns = sink_fall * 1e9
let shunt_rise_ns = shunt_rise * 1e9
let shunt_fall_ns = shunt_fall * 1e9
let discharge_delay_ns = discharge_delay * 1e9
let sink_delay_ns = sink_delay * 1e9
let shunt_delay_ns = shunt_delay * 1e9
let discharge_wait_ns = discharge_wait * 1e9
let shunt_wait_ns = shunt_wait * 1e9
let sink_hold_ns = sink_hold * 1e9
let shunt_after_discharge_ns = (shunt_wait - discharge_wait) * 1e9
print discharge_fall_ns discharge_rise_ns sink_rise_ns sink_fall_ns shunt_rise_ns shunt_fall_ns
print discharge_delay_ns sink_delay_ns shunt_delay_ns sink_hold_ns discharge_wait_ns shunt_wait_ns shunt_after_discharge_ns
.endc
.end
