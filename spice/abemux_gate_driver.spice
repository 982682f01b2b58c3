* Discharge, sink and shunt drive of one path
.subckt abemux_gate_driver src_en sink_en shunt_en discharge sink shunt vdd vss

* Discharge, the complement of src_en
XMDN discharge src_en vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; 0.3 pF within 0.5 ns at slow_hot
XMDP discharge src_en vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; 0.3 pF within 0.5 ns at slow_hot

* Sink enable
XMS1N sink_en_n sink_en vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ; fan-out of 4
XMS1P sink_en_n sink_en vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; fan-out of 4
XMS2N sink sink_en_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; 0.3 pF within 0.5 ns at slow_hot
XMS2P sink sink_en_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; 0.3 pF within 0.5 ns at slow_hot

* Shunt enable
XMH1N shunt_en_n shunt_en vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ; fan-out of 4
XMH1P shunt_en_n shunt_en vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; fan-out of 4
XMH2N shunt shunt_en_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ; 0.3 pF within 0.5 ns at slow_hot
XMH2P shunt shunt_en_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; 0.3 pF within 0.5 ns at slow_hot

C1 sink_en_n vss 2f ; wire estimate
C2 shunt_en_n vss 2f ; wire estimate
.ends
