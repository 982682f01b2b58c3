ron measurement on a known resistor
* Two 20 ohm halves with 2 uA injected at the midpoint stand in for a T-switch side and its stacks.
vsweep drive 0 0.45
rsource drive pin_node 50
vsense pin_node pin 0
r1 pin mid 20
iinject 0 mid 2u
r2 mid out 20
iforce 0 out 100u
.control
set wr_singlescale
set wr_vecnames
dc vsweep 0.2 0.7 0.01
let pin_p = v(pin)
let out_p = v(out)
let src_p = i(vsense)
let vgs1_p = v(pin) * 0 + 1.0
wrdata plus.txt pin_p out_p src_p vgs1_p
alter iforce dc = -100u
dc vsweep 0.2 0.7 0.01
let pin_p = v(pin)
let out_p = v(out)
let src_p = i(vsense)
let vgs1_p = v(pin) * 0 + 1.1
wrdata minus.txt pin_p out_p src_p vgs1_p
.endc
.end
