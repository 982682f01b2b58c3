Abemux stack gate tracking at 100 MHz

* Bench reference
.include ../reference.spice
xreference ibias bench_reference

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

* Inputs at mid-range through 50 ohm, 1 pF loads
vin source 0 dc 0.45 ac 1
rsource source in 50
vrest rest 0 0.45
rsource_an rest in_an 50
rsource_bp rest in_bp 50
rsource_bn rest in_bn 50
cload out 0 1p
cload_n outn 0 1p

* The gate is meant to move about 9% more than the input, because the replica's threshold rises with
* the source voltage as the switch's does. So besides the error against the input, we print the error
* against the gate's own transfer at 1 MHz, where it tracks quasi-statically.
.control
save v(in) v(xdut.xa_p.gate1)
ac dec 1 1meg 100meg
let transfer = v(xdut.xa_p.gate1) / v(in)
let static = transfer[0]
let ripple = 100 * abs(transfer - 1)
meas ac ripple_pct find ripple at=100meg
let dynamic = 100 * abs(transfer - static)
meas ac dynamic_pct find dynamic at=100meg
let gain = mag(transfer)
meas ac static_gain find gain at=1meg
.endc
.end
