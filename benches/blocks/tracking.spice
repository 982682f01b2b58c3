Abemux stack gate tracking at 100 MHz

* Bench reference
.include ../reference.spice
xreference ibias avdd bench_reference

* Supplies and controls, side on
vvdd vdd 0 {vdd}
vavdd avdd 0 {avdd}
vsrc_off src_off 0 1.2 ; highest low level of the shifter, the weakest enable drive
vsink sink_en 0 {vdd}
vshunt shunt 0 0
vdis discharge 0 0
ven en 0 {vdd}
ven_h en_h 0 {avdd}

xbias ibias en en_h vbp vbpc vbn avdd vdd 0 abemux_bias
* The whole core, so that the gate sees its drawn wiring. Path A is on, path B off as in use.
vsrc_off_b src_off_b 0 {avdd}
vshunt_b shunt_b 0 {vdd}
vdis_b discharge_b 0 {vdd}
xdut in in_an in_bp in_bn out outn src_off sink_en shunt discharge src_off_b 0 shunt_b discharge_b
+ vbp vbpc vbn vbn avdd 0 abemux_core

* Inputs at mid-range through 50 ohm, 1 pF loads. Path A is driven differentially as in use, since
* the coupling between its p and n cells then counts against each gate.
vin source 0 dc 0.45 ac 1
rsource source in 50
vin_n source_n 0 dc 0.45 ac 1 180
rsource_an source_n in_an 50
vrest rest 0 0.45
rsource_bp rest in_bp 50
rsource_bn rest in_bn 50
cload out 0 1p
cload_n outn 0 1p

* The gate is meant to move about 9% more than the input, because the replica's threshold rises with
* the source voltage as the switch's does. So besides the error against the input, we print the error
* against the gate's own transfer at 1 MHz, where it tracks quasi-statically.
.control
save v(in) v(in_an) v(xdut.xa_p.gate1) v(xdut.xa_n.gate1)
ac dec 1 1meg 100meg
let transfer_p = v(xdut.xa_p.gate1) / v(in)
let transfer_n = v(xdut.xa_n.gate1) / v(in_an)
let static_p = transfer_p[0]
let static_n = transfer_n[0]

* Worst of the two cells
let ripple_p = 100 * abs(transfer_p - 1)
let ripple_n = 100 * abs(transfer_n - 1)
let ripple = ripple_p * (ripple_p ge ripple_n) + ripple_n * (ripple_p lt ripple_n)
let dynamic_p = 100 * abs(transfer_p - static_p)
let dynamic_n = 100 * abs(transfer_n - static_n)
let dynamic = dynamic_p * (dynamic_p ge dynamic_n) + dynamic_n * (dynamic_p lt dynamic_n)
meas ac ripple_p_pct find ripple_p at=100meg
meas ac ripple_n_pct find ripple_n at=100meg
meas ac ripple_pct find ripple at=100meg
meas ac dynamic_p_pct find dynamic_p at=100meg
meas ac dynamic_n_pct find dynamic_n at=100meg
meas ac dynamic_pct find dynamic at=100meg
let gain_p = mag(transfer_p)
let gain_n = mag(transfer_n)
meas ac static_gain_p find gain_p at=1meg
meas ac static_gain_n find gain_n at=1meg
.endc
.end
