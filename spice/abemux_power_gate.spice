* Sequencer rail header and always-on clamps
.subckt abemux_power_gate pd src_en_a_i sink_en_a_i shunt_a_i src_en_b_i sink_en_b_i shunt_b_i zero_en_i ready_i
+ src_en_a sink_en_a shunt_a src_en_b sink_en_b shunt_b zero_en ready rst bias_en vdd_seq vdd vss

* Bias enable and header gate
Xbias_en bias_en pd vdd vss sg13g2_inv_1
Xheader_drive header_off bias_en vdd vss sg13g2_inv_1

* Sequencer rail
XMH vdd_seq header_off vdd vdd sg13_hv_pmos w=40u l=0.4u ng=10 ; 4.8 nA off at fast_hot, 20 mV at 30 uA at slow_cold
* The rail is pulled to vss under pd, so the sense cell and the clamps never see
* a rail left halfway by leakage.
XMD vdd_seq header_off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; empties the rail within 20 ns
XMC vss vdd_seq vss vss sg13_lv_nmos w=20u l=10u ng=4 ; 3 pF, carries the clock edge current

* Reset until the rail is up
* The sense inverter switches near vdd / 2, about 0.7 RC of the rail into its
* rise. The RC delay after it adds about 7 ns, so the rail is within 10 % of vdd
* at every corner before rst falls. Kit delay cells would leak 46 nA each at
* fast_hot, this delay leaks nothing.
Xsense rail_low vdd_seq vdd vss sg13g2_inv_1
XR1 rail_low rail_low_delayed vss rppd w=0.5u l=64u b=0 ; 33 kohm
XC1 rail_low_delayed vss cap_cmim w=14u l=14u ; 0.3 pF, 10 ns with XR1, no gate leakage at vdd under pd
Xrst_n rst_n pd rail_low_delayed vdd vss sg13g2_nor2_1
Xrst rst rst_n vdd vss sg13g2_inv_1

* Clamps
* The sequencer output goes to input A of each gate. While rst is high the
* clamp input's device in the series stack of the NAND or NOR is off, so a
* floating input draws no current.
Xsrc_en_a src_en_a src_en_a_i rst_n vdd vss sg13g2_and2_1
Xsink_en_a sink_en_a sink_en_a_i rst_n vdd vss sg13g2_and2_1
Xshunt_a shunt_a shunt_a_i rst vdd vss sg13g2_or2_1
Xsrc_en_b src_en_b src_en_b_i rst_n vdd vss sg13g2_and2_1
Xsink_en_b sink_en_b sink_en_b_i rst_n vdd vss sg13g2_and2_1
Xshunt_b shunt_b shunt_b_i rst vdd vss sg13g2_or2_1
Xzero_en zero_en zero_en_i rst_n vdd vss sg13g2_and2_1
Xready ready ready_i rst_n vdd vss sg13g2_and2_1

C1 header_off vss 10f ; wire estimate
C2 rst vss 20f ; wire estimate
.ends
