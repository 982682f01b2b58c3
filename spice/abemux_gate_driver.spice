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
* The shunt may meet a conducting series switch only at the cost of milliamps from the
* sensor. Under pd the power gate raises shunt_en together with the fall of src_en, so
* the shunt waits a second RC delay after the discharge starts, 2.9 to 5 ns, for both
* series gates to come down. It rises 5.7 to 9.8 ns after src_en falls.
XRD2 discharge wait_shunt vss rppd w=0.5u l=40u b=0 ; 21 kohm
XCD2 wait_shunt vss cap_cmim w=11u l=11u ; 0.2 pF, 3.5 ns to mid-rail with XRD2 at tt
XMRD2 wait_shunt src_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; resets the delay within 0.2 ns

* Sink enable
XMS1N sink_en_n sink_en vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ; fan-out of 4
XMS1P sink_en_n sink_en vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; fan-out of 4
XMS2N sink sink_en_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; 0.3 pF within 0.5 ns at slow_hot
XMS2P sink sink_en_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; 0.3 pF within 0.5 ns at slow_hot

* Shunt enable, a NAND of shunt_en and the interlock
XMH1N shunt_en_n shunt_en shunt_stack vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; fan-out of 4 in series
XMH3N shunt_stack wait_shunt vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; fan-out of 4 in series
XMH1P shunt_en_n shunt_en vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; fan-out of 4
XMH3P shunt_en_n wait_shunt vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; turns the shunt off at once when src_en rises
XMH2N shunt shunt_en_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; 0.3 pF within 0.5 ns at slow_hot
XMH2P shunt shunt_en_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; 0.3 pF within 0.5 ns at slow_hot

C1 sink_en_n vss 2f ; wire estimate
C2 shunt_en_n vss 2f ; wire estimate
C3 discharge_n vss 2f ; wire estimate
.ends
