Abemux T-switch DC: Ron, flatness, switch Vgs and net input current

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
xdut in out src_off sink_en shunt discharge vbp vbpc vbn avdd 0 abemux_tswitch

* Input through 50 ohm, test current forced at the output
vin source 0 0.45
rsource source in 50
iforce out 0 100u
cload out 0 1p

.control
save v(in) v(out) v(xdut.gate1) v(xdut.gate2) v(xdut.mid) i(vin)
dc vin 0.2 0.7 0.01
alter iforce dc = -100u
dc vin 0.2 0.7 0.01

* Ron of S1 and S2 from the two solutions
let ron = ((dc1.v(in) - dc1.v(out)) - (v(in) - v(out))) / 200u
meas dc ron_045 find ron at=0.45
let flat = 100 * abs(ron - ron_045) / ron_045
meas dc flatness_pct max flat

* Largest switch Vgs over both solutions
let vgs1 = max(dc1.v(xdut.gate1) - dc1.v(in), v(xdut.gate1) - v(in))
let vgs2 = max(dc1.v(xdut.gate2) - dc1.v(xdut.mid), v(xdut.gate2) - v(xdut.mid))
let vgs = max(vgs1, vgs2)
meas dc vgs_max_v max vgs
meas dc vgs_min_v min vgs

* Net DC current into the input, the forced current cancels
let inet = 1e6 * abs((dc1.i(vin) + i(vin)) / 2)
meas dc inet_max_ua max inet

echo "ron_ohm = $&ron_045"
echo "flatness_pct = $&flatness_pct"
echo "vgs_max_v = $&vgs_max_v"
echo "vgs_min_v = $&vgs_min_v"
echo "inet_max_ua = $&inet_max_ua"
.endc
.end
