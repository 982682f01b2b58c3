* Abemux T-switch, one side of one path, with two constant-VGST stacks
.subckt abemux_tswitch in out src_off sink_en shunt discharge vbp vbpc vbn avdd vss

* Series switches and midpoint shunt
XS1 mid gate1 in vss sg13_lv_nmos w=64u l=0.13u ng=16 ; Ron near 20 ohm at 0.4 V overdrive, 40 ohm for S1 and S2 at tt
XS2 out gate2 mid vss sg13_lv_nmos w=64u l=0.13u ng=16 ; Ron near 20 ohm at 0.4 V overdrive, 40 ohm for S1 and S2 at tt
XSH mid shunt vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; 150 ohm to vss, 10 fF on the midpoint

* Stack of S1
XEN1 top1 src_off avdd avdd sg13_hv_pmos w=50u l=0.45u ng=5 ; about 7 mV drop with its gate at 1.2 V
XSRC1 cas1 vbp top1 avdd sg13_hv_pmos w=20u l=1u ng=5 ; 50 uA, 1 mV offset, 100 fF on vbp
XCAS1 prot1 vbpc cas1 avdd sg13_hv_pmos w=10u l=0.5u ng=5 ; lifts the output resistance over 1 Mohm
* The protection device keeps its source a threshold above vss while the gate is
* discharged, so the cascode never sees avdd from gate to drain under power-down.
* While the path is off, a diode from avdd holds the source node near avdd - |Vtp|
* and a diode from the discharge line keeps the protection node near vdd - Vtn.
* Left floating, both were pulled below vss by the enable and gate edges and the
* operating point had no defined state for them.
XPROT1 gate1 vss prot1 avdd sg13_hv_pmos w=2u l=0.45u ng=1 ; small, its channel is 5 fF to AC ground
XFLR1 discharge discharge prot1 vss sg13_hv_nmos w=0.3u l=1u ng=1 ; floor near vdd - Vtn while off
XPU1 top1 top1 avdd avdd sg13_hv_pmos w=0.3u l=2u ng=1 ; nA pull-up, off once the enable conducts
XPC1 cas1 cas1 avdd avdd sg13_hv_pmos w=0.3u l=2u ng=1 ; nA pull-up, holds the node while the cascode is off
XR1 gate1 rep1 vss rppd w=0.5u l=11.4u ; 6 kohm, 0.3 V at 50 uA
XCR1 gate1 rep1 cap_cmim w=14u l=14u ; 290 fF, shorts the resistor for the gate's AC current
XREP1 rep1 rep1 in vss sg13_lv_nmos w=4u l=0.13u ng=2 ; 0.1 V overdrive at 50 uA
XSKT1 in vbn sink1 vss sg13_lv_nmos w=160u l=0.25u ng=5 ; self-cascode top, five units, short so little channel charge moves onto the drain below 0.3 V
XSKB1 sink1 vbn sinken1 vss sg13_lv_nmos w=20u l=1u ng=5 ; self-cascode bottom, five units, 20 um2 keeps its offset under 1 mV
XSKE1 sinken1 sink_en vss vss sg13_lv_nmos w=10u l=0.13u ng=5 ; 3 mV drop, same as in the bias
XDIS1 gate1 discharge vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; empties the gate once the source is off

* Stack of S2
XEN2 top2 src_off avdd avdd sg13_hv_pmos w=50u l=0.45u ng=5 ; about 7 mV drop with its gate at 1.2 V
XSRC2 cas2 vbp top2 avdd sg13_hv_pmos w=20u l=1u ng=5 ; 50 uA, 1 mV offset, 100 fF on vbp
XCAS2 prot2 vbpc cas2 avdd sg13_hv_pmos w=10u l=0.5u ng=5 ; lifts the output resistance over 1 Mohm
XPROT2 gate2 vss prot2 avdd sg13_hv_pmos w=2u l=0.45u ng=1 ; small, its channel is 5 fF to AC ground
XFLR2 discharge discharge prot2 vss sg13_hv_nmos w=0.3u l=1u ng=1 ; floor near vdd - Vtn while off
XPU2 top2 top2 avdd avdd sg13_hv_pmos w=0.3u l=2u ng=1 ; nA pull-up, off once the enable conducts
XPC2 cas2 cas2 avdd avdd sg13_hv_pmos w=0.3u l=2u ng=1 ; nA pull-up, holds the node while the cascode is off
XR2 gate2 rep2 vss rppd w=0.5u l=11.4u ; 6 kohm, 0.3 V at 50 uA
XCR2 gate2 rep2 cap_cmim w=14u l=14u ; 290 fF, shorts the resistor for the gate's AC current
XREP2 rep2 rep2 mid vss sg13_lv_nmos w=4u l=0.13u ng=2 ; 0.1 V overdrive at 50 uA
XSKT2 mid vbn sink2 vss sg13_lv_nmos w=160u l=0.25u ng=5 ; self-cascode top, five units, short so little channel charge moves onto the drain below 0.3 V
XSKB2 sink2 vbn sinken2 vss sg13_lv_nmos w=20u l=1u ng=5 ; self-cascode bottom, five units, 20 um2 keeps its offset under 1 mV
XSKE2 sinken2 sink_en vss vss sg13_lv_nmos w=10u l=0.13u ng=5 ; 3 mV drop, same as in the bias
XDIS2 gate2 discharge vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; empties the gate once the source is off
.ends
