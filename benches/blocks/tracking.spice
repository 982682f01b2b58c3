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
xdut in out src_off sink_en shunt discharge vbp vbpc vbn avdd 0 abemux_tswitch

* Input at mid-range through 50 ohm, 1 pF load
vin source 0 dc 0.45 ac 1
rsource source in 50
cload out 0 1p

* The gate is meant to move about 9% more than the input, because the replica's threshold rises with
* the source voltage as the switch's does. The error is therefore taken against the gate's transfer
* at 1 MHz, where it tracks quasi-statically, and not against the input alone.
.control
save v(in) v(xdut.gate1)
ac dec 1 1meg 100meg
let transfer = v(xdut.gate1) / v(in)
let static = transfer[0]
let ripple = 100 * abs(transfer - static)
meas ac ripple_pct find ripple at=100meg
let gain = mag(transfer)
meas ac static_gain find gain at=1meg
let raw = 100 * abs(transfer - 1)
meas ac raw_pct find raw at=100meg
echo "ripple_pct = $&ripple_pct"
.endc
.end
