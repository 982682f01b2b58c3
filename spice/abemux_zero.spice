* Abemux zero mode: outputs joined and tied to a 0.45 V node
.subckt abemux_zero outp outn zero_en shunt_a shunt_b vdd vss

* Switch enable, only with both shunts up
* The shunt drives rise only after the interlock has seen the series gates discharged, so the zero
* switches can never close onto a path that is still turning off.
Xgate on_n zero_en shunt_a shunt_b vdd vss sg13g2_nand3_1
Xdrive on on_n vdd vss sg13g2_inv_1

* Join and side switches
* Near 0.45 V at slow_cold and 1.08 V the PMOS devices are off and an NMOS of minimum length is
* barely on. At 0.3 um the NMOS conducts 2.8 times as much per um there, with the same junctions.
XJN outp on outn vss sg13_lv_nmos w=2u l=0.3u ng=2 ; the side switches carry the differential too, and the join counts twice against the 20 fF
XJP outp on_n outn vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; joins the outputs while both stand above the NMOS's range
XSPN outp on zero vss sg13_lv_nmos w=12u l=0.3u ng=4 ; moves 2.2 pF to the zero node from either end within 27 ns
XSPP outp on_n zero vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; helps from a 0.7 V start
XSNN outn on zero vss sg13_lv_nmos w=12u l=0.3u ng=4 ; moves 2.2 pF to the zero node from either end within 27 ns
XSNP outn on_n zero vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; helps from a 0.7 V start

* Zero node, enabled by zero_en alone
* The bottom enable sits between two resistors with its source near 0.2 V. Its on-resistance then
* rises at low vdd and at ss and hardly moves with temperature, so it lifts the node where the
* divider sags, and the node stays within 25 mV of 0.45 V at every corner instead of 45 mV.
Xnode_drive zero_en_n zero_en vdd vss sg13g2_inv_1
XTOP top zero_en_n vdd vdd sg13_lv_pmos w=20u l=0.3u ng=8 ; 29 to 43 mV drop, 0.3 um long so that it leaks tens of nA under pd at fast_hot
XRT top zero vss rppd w=2u l=50u ; 6.5 kohm, 2 um wide to keep the mismatch of the ratio near 1 mV
XRB zero drain vss rppd w=2u l=8.5u ; 1.1 kohm
XBOT drain zero_en source vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ; about 1 kohm at tt, the share that moves with vdd and process
XRS source vss vss rppd w=2u l=12.8u ; 1.7 kohm, sets the enable's source near 0.2 V
* The clamp holds the node at vss outside zero mode, so the off side switches see a defined level.
XCLAMP zero zero_en_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; only ever drains the top enable's leakage

C1 zero vss 5f ; wire estimate
C2 on vss 5f ; wire estimate
C3 on_n vss 5f ; wire estimate
.ends
