* Abemux bias: cascode mirrors for the stack sources and the matched sinks
.subckt abemux_bias ibias en en_h vbp vbpc vbn avdd vdd vss

* Enable inverter
XIN1 en_b en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XIP1 en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Reference input, opened under power-down
* The hv device takes its gate from en_h, so with the pin open near 3.3 V it holds
* the node below it under 1.3 V for the thin-oxide switch.
XOPC ref_c en_h ibias vss sg13_hv_nmos w=4u l=0.45u ng=1 ; 3 V of gate drive when on
XOPN vna en_slow ref_c vss sg13_lv_nmos w=20u l=0.13u ng=4 ; 0.6 V of gate drive at slow_cold, keeps the pin low
XOPU ref_c en_slow vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds the node at vdd while the pin is open
* XOPN and XOPU switch over about 0.5 ns. On a sharp edge, ref_c fell to 0.25 V by charge sharing with the
* empty vna while the pin still stood at 3.6 V, which put 3.35 V across XOPC at fast_hot.
XRE en en_slow vss rppd w=0.5u l=19.3u b=0 ; 10 kohm into XOPN's 20 um gate
XAT vna vna ref_s vss sg13_lv_nmos w=8u l=0.5u ng=2 ; two reference units at 20 uA
XAB ref_s vna ref_e vss sg13_lv_nmos w=4u l=1u ng=2 ; two reference units at 20 uA
XAE ref_e vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; copies the sink enable drop
XAC vna en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; clamps the reference off

* Pin charge dump
* Under power-down the open pin charges its reference line toward the reference's supply, up to 3.6 V. At
* wake-up that charge went into the reference diode and held vna high for up to 60 ns. While ref_c stands
* above an hv threshold a dump device empties it into vss, and it stops once the pin is near its working level.
XDD det_n ref_c det_s vss sg13_hv_nmos w=1u l=0.45u ng=1 ; detector, about an hv threshold
XDS det_s en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; opens the detector under power-down
* The pull-up's gate stays at vss. Switched by en_b, its gate kicked det_n to 1.59 V at the power-down.
XDP det_n vss vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 ; weak pull-up
XDN1 dump en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XDN2 dump det_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XDP1 dump_p en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XDP2 dump det_n dump_p vdd sg13_lv_pmos w=1u l=0.13u ng=1
XDUMP ref_c dump vss vss sg13_hv_nmos w=10u l=0.45u ng=2 ; empties 0.5 pF from 3.6 V within a few ns

* Source branch: vbp from a wide-swing cascode, vbpc from the resistor below it
XENB b_top vdd avdd avdd sg13_hv_pmos w=40u l=0.45u ng=4 ; 4/5 of the stack enable, gate at vdd
XPB b_cas vbp b_top avdd sg13_hv_pmos w=16u l=1u ng=4 ; 4/5 of the stack source
XPCB vbp vbpc b_cas avdd sg13_hv_pmos w=8u l=0.5u ng=4 ; 4/5 of the stack cascode
XPUB b_cas b_cas avdd avdd sg13_hv_pmos w=0.3u l=2u ng=1 ; nA pull-up, holds the node while the bias is off
XRC vbp vbpc vss rppd w=0.5u l=20u ; 10.5 kohm, 0.42 V keeps the source 0.35 V out of triode
XBC vbpc vdd b_n vss sg13_hv_nmos w=100u l=0.45u ng=10 ; gate at vdd, wide so the mirror below keeps 0.35 V at slow_cold
XBT b_n vna b_s vss sg13_lv_nmos w=16u l=0.5u ng=4 ; 40 uA, four reference units
XBB b_s vna b_e vss sg13_lv_nmos w=8u l=1u ng=4 ; 40 uA, four reference units
XBE b_e vdd vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; copies the sink enable drop

* Sink branch: a source copy into ten sink units gives vbn
* The branch runs at twice a stack's current so that its own offset, which every sink shares, stays
* below that of one stack's sink.
XEND d_top vdd avdd avdd sg13_hv_pmos w=100u l=0.45u ng=10 ; twice the stack enable, gate at vdd
XPD d_cas vbp d_top avdd sg13_hv_pmos w=40u l=1u ng=10 ; twice the stack source, 100 uA
XPCD d_prot vbpc d_cas avdd sg13_hv_pmos w=20u l=0.5u ng=10 ; twice the stack cascode
XPUD d_cas d_cas avdd avdd sg13_hv_pmos w=0.3u l=2u ng=1 ; nA pull-up, holds the node while the bias is off
XPRD vbn vss d_prot avdd sg13_hv_pmos w=20u l=0.45u ng=10 ; guards the cascode when vbn is clamped
XDT vbn vbn d_s vss sg13_lv_nmos w=320u l=0.25u ng=10 ; ten sink units at 100 uA
XDB d_s vbn d_e vss sg13_lv_nmos w=40u l=1u ng=10 ; ten sink units at 100 uA
XDE d_e vdd vss vss sg13_lv_nmos w=20u l=0.13u ng=10 ; copies the sink enable drop

* Power-down clamps
XCN vbn en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; vbn to vss
XCP vbp en_h avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 ; vbp to avdd
XCPC vbpc en_h avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 ; vbpc to avdd

* Wake-up boost
* The boost lasts until a 10 uA copy of the reference has emptied a 150 fF
* capacitor, about 10 ns, so it scales with the reference and needs no clock.
XTP timer en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; precharges the timer under power-down
XTN timer en t_s vss sg13_lv_nmos w=1u l=0.13u ng=1
XTT t_s vna t_b vss sg13_lv_nmos w=4u l=0.5u ng=1 ; one reference unit, 10 uA
XTB t_b vna vss vss sg13_lv_nmos w=2u l=1u ng=1 ; one reference unit, 10 uA
XTC vss timer vss vss sg13_lv_nmos w=10u l=1u ng=2 ; 150 fF timing capacitor
XGN1 boost_b en g_s vss sg13_lv_nmos w=1u l=0.13u ng=1
XGN2 g_s timer vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XGP1 boost_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XGP2 boost_b timer vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XBIN boost boost_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XBIP boost boost_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XKC vbp vdd k_n vss sg13_hv_nmos w=40u l=0.45u ng=4 ; gate at vdd, guards the switch below
XKS k_n boost k_s vss sg13_lv_nmos w=4u l=0.13u ng=1
XKT k_s vna k_b vss sg13_lv_nmos w=24u l=0.5u ng=6 ; six reference units, 60 uA more on vbp
XKB k_b vna vss vss sg13_lv_nmos w=12u l=1u ng=6 ; six reference units
XKN vbn boost_b vdd vdd sg13_lv_pmos w=1.4u l=0.5u ng=1 ; pushes about 110 uA into the sink gate lines

C1 vbp vss 20f ; wire estimate
C2 vbpc vss 20f ; wire estimate
C3 vbn vss 20f ; wire estimate
C4 vna vss 5f ; wire estimate
C5 timer vss 2f ; wire estimate
C6 det_n vss 2f ; wire estimate
.ends
