* Discharge, sink and shunt drive of one path
.subckt abemux_gate_driver src_en sink_en shunt_en discharge sink shunt vdd vss

* Discharge, late after src_en falls, at once when it rises
* The shifter needs 2 to 4 ns to turn the stack sources off. A discharge that starts
* earlier fights 50 uA per gate and only slows the turn-off, so it waits for an RC delay
* of 2.8 to 4.7 ns. The reset device empties the delay at once when src_en rises.
XMIN src_en_n src_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP src_en_n src_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XRD1 src_en_n wait_discharge vss rppd w=0.5u l=29u b=0 ; 15 kohm
XCD1 wait_discharge vss cap_cmim w=11u l=11u ; 0.2 pF, 3.2 ns to mid-rail with XRD1 at tt
XMRD1 wait_discharge src_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; resets the delay within 0.2 ns
XMW1N discharge_n wait_discharge vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ; fan-out of 4
XMW1P discharge_n wait_discharge vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; fan-out of 4
XMDN discharge discharge_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; 0.3 pF within 0.5 ns at slow_hot
XMDP discharge discharge_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; 0.3 pF within 0.5 ns at slow_hot

* Shunt interlock
* The series gates come down only as fast as the core's hv discharge devices, which see
* just vdd on their gates. At slow_hot a gate at 1.65 V needs 11 ns to reach 0.3 V, and
* a shunt that comes on earlier draws over 0.5 mA from the sensor through S1. So the
* shunt waits for a copy of that discharge, a device like XDIS1 emptying a precharged
* capacitor, and follows process, temperature and vdd with it. The copy is recharged at
* once when src_en rises. Under pd the power gate raises shunt_en together with the
* fall of src_en, so the same wait covers power-down.
XMCP gate_copy src_en_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; recharges the copy within 3 ns
XMCN gate_copy discharge vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ; same as XDIS1 in the switch cell
XCC gate_copy vss cap_cmim w=18u l=18u ; 0.54 pF, the shunt comes on 1.3 times as late as the gates reach 0.3 V at slow_hot
XMWSN wait_shunt gate_copy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMWSP wait_shunt gate_copy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Sink enable, held after src_en falls until the discharge starts
* The sequencer drops sink_en together with src_en, but each stack keeps its 50 uA until
* the shifter has turned it off. Without the sinks that current went into the sensor,
* up to 0.15 mA at fast_hot.
XMS1N sink_off sink_en vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ; fan-out of 4
XMS3N sink_off src_en_n sink_hold vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMS4N sink_hold discharge_n vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMS1P sink_off sink_en sink_pull vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; fan-out of 4 in series
XMS3P sink_pull src_en_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMS4P sink_pull discharge_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMS2N sink sink_off vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; 0.3 pF within 0.5 ns at slow_hot
XMS2P sink sink_off vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; 0.3 pF within 0.5 ns at slow_hot

* Shunt enable, a NAND of shunt_en and the interlock
XMH1N shunt_en_n shunt_en shunt_stack vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; fan-out of 4 in series
XMH3N shunt_stack wait_shunt vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; fan-out of 4 in series
XMH1P shunt_en_n shunt_en vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; fan-out of 4
XMH3P shunt_en_n wait_shunt vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; turns the shunt off at once when src_en rises
XMH2N shunt shunt_en_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; 0.3 pF within 0.5 ns at slow_hot
* The shunt rises over 1 to 3 ns on purpose. A 0.3 ns edge pulled the floating midpoint
* down so fast that it kicked 0.14 mA into the sensor through the off S1 at fast_hot.
XMH2P shunt shunt_en_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

C1 sink_off vss 2f ; wire estimate
C2 shunt_en_n vss 2f ; wire estimate
C3 discharge_n vss 2f ; wire estimate
.ends
