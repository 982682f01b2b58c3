Abemux stack device stress while one path turns on, off, powers down and wakes

* Bench reference
.include ../reference.spice
xreference ibias avdd bench_reference

* Supplies and control edges of 100 ps
* The source enables go to 0.5 V, the lowest level of the shifter, where the enable
* devices see the most. The path turns on at 20 ns, off at 80 ns, the bias powers down
* at 130 ns and wakes at 180 ns.
.param low_h=0.5
vvdd vdd 0 {vdd}
vavdd avdd 0 {avdd}
vsrc_off src_off 0 pwl(0 {avdd} 20n {avdd} 20.1n {low_h} 80n {low_h} 80.1n {avdd})
vdis discharge 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 80n 0 80.1n {vdd})
vshunt shunt 0 pwl(0 {vdd} 19n {vdd} 19.1n 0 81n 0 81.1n {vdd})
vsink sink_en 0 pwl(0 0 30n 0 30.1n {vdd} 79n {vdd} 79.1n 0)
ven en 0 pwl(0 {vdd} 130n {vdd} 130.1n 0 180n 0 180.1n {vdd})
ven_h en_h 0 pwl(0 {avdd} 130n {avdd} 130.1n {low_h} 180n {low_h} 180.1n {avdd})

xbias ibias en en_h vbp vbpc vbn avdd vdd 0 abemux_bias
xdut in out src_off sink_en shunt discharge vbp vbpc vbn avdd 0 abemux_tswitch

* Input at the top of its range through 50 ohm, 1 pF load
vin source 0 0.7
rsource source in 50
cload out 0 1p

.control
save v(avdd) v(vbp) v(vbpc) v(src_off) v(discharge)
+ v(xdut.top1) v(xdut.cas1) v(xdut.prot1) v(xdut.gate1)
+ v(xdut.top2) v(xdut.cas2) v(xdut.prot2) v(xdut.gate2)
tran 20p 230n

* Largest of gate-source, gate-drain and drain-source for each hv device of both stacks
let worst = 0
foreach side 1 2
  let top = v(xdut.top$side)
  let cas = v(xdut.cas$side)
  let prot = v(xdut.prot$side)
  let gate = v(xdut.gate$side)
  let enable = max(abs(v(src_off) - v(avdd)), max(abs(v(src_off) - top), abs(top - v(avdd))))
  let source = max(abs(v(vbp) - top), max(abs(v(vbp) - cas), abs(cas - top)))
  let cascode = max(abs(v(vbpc) - cas), max(abs(v(vbpc) - prot), abs(prot - cas)))
  let guard = max(abs(prot), max(abs(gate), abs(gate - prot)))
  let discharge = max(abs(v(discharge)), max(abs(v(discharge) - gate), abs(gate)))
  meas tran enable$side max enable
  meas tran source$side max source
  meas tran cascode$side max cascode
  meas tran guard$side max guard
  meas tran discharge$side max discharge
  meas tran lowest$side min cas
  let worst = max(worst, max(enable$side, max(source$side, max(cascode$side, max(guard$side, discharge$side)))))
end
echo "enable_v = $&enable1 $&enable2"
echo "source_v = $&source1 $&source2"
echo "cascode_v = $&cascode1 $&cascode2"
echo "guard_v = $&guard1 $&guard2"
echo "discharge_v = $&discharge1 $&discharge2"
echo "cas_lowest_v = $&lowest1 $&lowest2"
echo "stress_hv_v = $&worst"
.endc
.end
