stress measurement on stand-in transistors
* Resistor stand-ins for the kit's transistors, so the deck runs without the kit.
.subckt sg13_hv_nmos d g s b w=1u l=1u
r1 d s 1meg
r2 g s 1meg
.ends
.subckt sg13_lv_nmos d g s b w=1u l=1u
r1 d s 1meg
r2 g s 1meg
.ends
.subckt pair top mid bottom
xhigh top mid bottom bottom sg13_hv_nmos w=1u l=0.45u
xswitch top mid bottom bottom sg13_lv_nmos w=1u l=0.13u
xlow mid bottom bottom bottom sg13_lv_nmos w=1u l=0.13u
.ends
vtop top 0 pulse(0 3.5 1n 1n 1n 5n 20n)
vmid mid 0 1.25
xcell top mid 0 pair
.control
.include stress_save.spice
tran 0.1n 20n
.include stress_measure.spice
.endc
.end
