Abemux core coupling from an unselected input to each output at 500 MHz

* Bench reference and bias
.include ../reference.spice
.include ../../spice/abemux_bias.spice
.param vcm=0.45
xreference ibias avdd bench_reference

vvdd vdd 0 {vdd}
vavdd avdd 0 {avdd}
ven en 0 {vdd}
ven_h en_h 0 {avdd}
xbias ibias en en_h vbp vbpc vbn avdd vdd 0 abemux_bias

* Control levels. A selected path has its sources on at the shifter's highest low level and its sinks on.
* An unselected one has its gates discharged, its shunts on, and its sources and sinks off, with its own
* sink gate line at vss. On a sink gate line shared with the selected path, the driven input reaches the
* outputs through the bias instead, which the single-sided isolation row judges.
vsrc_on src_on 0 1.2
vsrc_off src_off 0 {avdd}
vquiet quiet 0 {vcm}

* Core 1: A selected with its inputs at rest, B unselected and driven, outputs held at AC ground
ra1p quiet ap1 50
ra1n quiet an1 50
vb1p drive_b1p 0 dc {vcm} ac 1
vb1n drive_b1n 0 dc {vcm} ac 1
rb1p drive_b1p bp1 50
rb1n drive_b1n bn1 50
vhold1p op1 0 {vcm}
vhold1n on1 0 {vcm}
xcore1 ap1 an1 bp1 bn1 op1 on1 src_on vdd 0 0 src_off 0 vdd vdd vbp vbpc vbn 0 avdd 0 abemux_core

* Core 2: the same with the paths exchanged
rb2p quiet bp2 50
rb2n quiet bn2 50
va2p drive_a2p 0 dc {vcm} ac 1
va2n drive_a2n 0 dc {vcm} ac 1
ra2p drive_a2p ap2 50
ra2n drive_a2n an2 50
vhold2p op2 0 {vcm}
vhold2n on2 0 {vcm}
xcore2 ap2 an2 bp2 bn2 op2 on2 src_off 0 vdd vdd src_on vdd 0 0 vbp vbpc 0 vbn avdd 0 abemux_core

.control
save bp1 bn1 ap2 an2 i(vhold1p) i(vhold1n) i(vhold2p) i(vhold2n)
let omega = 2 * pi * 500e6

* p inputs driven alone, then n inputs alone
alter @vb1n[acmag] = 0
alter @va2n[acmag] = 0
ac lin 1 500meg 500meg
let coupling_ff = 1e15 * mag(i(vhold1p)) / (omega * mag(v(bp1)))
print coupling_ff
let coupling_ff = 1e15 * mag(i(vhold1n)) / (omega * mag(v(bp1)))
print coupling_ff
let coupling_ff = 1e15 * mag(i(vhold2p)) / (omega * mag(v(ap2)))
print coupling_ff
let coupling_ff = 1e15 * mag(i(vhold2n)) / (omega * mag(v(ap2)))
print coupling_ff

alter @vb1p[acmag] = 0
alter @va2p[acmag] = 0
alter @vb1n[acmag] = 1
alter @va2n[acmag] = 1
ac lin 1 500meg 500meg
let coupling_ff = 1e15 * mag(i(vhold1p)) / (omega * mag(v(bn1)))
print coupling_ff
let coupling_ff = 1e15 * mag(i(vhold1n)) / (omega * mag(v(bn1)))
print coupling_ff
let coupling_ff = 1e15 * mag(i(vhold2p)) / (omega * mag(v(an2)))
print coupling_ff
let coupling_ff = 1e15 * mag(i(vhold2n)) / (omega * mag(v(an2)))
print coupling_ff
.endc
.end
