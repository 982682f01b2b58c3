* Cross-coupled 1.2 V to 3.3 V level shifter with clamped low level
.subckt abemux_level_shifter in off_h on_h vdd avdd vss

* Input inverters
* Every pull-down branch is driven at the source of its hv cascode, so a branch
* at rest holds that source at vdd and the cascode sees 2.4 V at most.
XMN1 in_n in_slow vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; sinks both off-side branches, 0.1 V drop, 40 nA off at fast_hot
XMP1 in_n in vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 ; holds the idle sources at vdd, long for leakage
* The pull-downs turn on through 40 kohm into their gates. A source that falls faster
* than its cascode's drain can follow put 3.31 to 3.38 V across the cascodes at avdd
* 3.6 V, vdd 1.08 V and -40 C. The resistors add no leakage under pd.
XRG1 in in_slow vss rppd w=0.5u l=76u b=0 ; 40 kohm, about 0.3 ns on the gate of XMN1
XRG2 in_n in_n_slow vss rppd w=0.5u l=76u b=0 ; 40 kohm, about 0.3 ns on the gate of XMN2
XMN2 in_b in_n_slow vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; sinks both on-side branches, 0.1 V drop
XMP2 in_b in_n vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 ; holds the idle sources at vdd, long for leakage

* Clamp release pulses
* A PMOS cascode with its gate at vdd stops a falling node near vdd + |Vtp|, which
* leaves the avdd pull-ups about 0.1 V of overdrive at slow_cold. For a short window
* after each edge the falling side's cascode gates go to vss, so the node drops to
* about |Vtp|, 0.45 to 0.9 V. The window opens once the node is below avdd - 0.3 V.
* After it the keepers below take the node to vdd.
* A window ends early on the opposite edge, so the gates are back at vdd before
* their node rises.
XMD1N d1_n in vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ; opens the window 0.2 ns after the edge
XMD1P d1_n in vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 ; opens the window 0.2 ns after the edge
XMD2N d1 d1_n vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ; opens the window 0.2 ns after the edge
XMD2P d1 d1_n vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 ; opens the window 0.2 ns after the edge
XMD3N d1_b d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; complement for the on side
XMD3P d1_b d1 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 ; complement for the on side
XMS1N s1 d1_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ; window length, 2 to 4 ns in total
XMS1P s1 d1_b vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 ; window length, 2 to 4 ns in total
XMS2N s2 s1 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ; window length
XMS2P s2 s1 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 ; window length
XMS3N s3 s2 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ; window length
XMS3P s3 s2 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 ; window length
XMS4N d2_n s3 vss vss sg13_lv_nmos w=0.3u l=1u ng=1 ; window length
XMS4P d2_n s3 vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 ; window length
XMS5N d2 d2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; complement for the on side
XMS5P d2 d2_n vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 ; complement for the on side

* Cascode gates: g_off = not (d1 and not d2), g_on = not (not d1 and d2)
* These gates are sg13_hv, and each line has a MIM capacitor to vss. A rising output
* kicks its clamp's gate line through the clamp's channel by up to 0.7 V beyond
* either rail, which put 1.67 V across the sg13_lv gates that drove it before.
XMGO1 g_off d1 vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ; back to vdd within 0.3 ns of the opposite edge
XMGO2 g_off d2_n vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ; back to vdd within 0.3 ns of the opposite edge
XMGO3 g_off d1 g_off_s vss sg13_hv_nmos w=4u l=0.45u ng=1 ; opens the window in 0.5 ns at slow_cold
XMGO4 g_off_s d2_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ; opens the window in 0.5 ns at slow_cold
XMGN1 g_on d1_b vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ; matches XMGO1
XMGN2 g_on d2 vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 ; matches XMGO2
XMGN3 g_on d1_b g_on_s vss sg13_hv_nmos w=4u l=0.45u ng=1 ; matches XMGO3
XMGN4 g_on_s d2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ; matches XMGO4
* With 0.15 pF the kick took a line to -0.5 V after its window at sf, -40 C, and the
* node below it to 0.26 V, 3.34 V under avdd at 3.6 V.
XCG1 g_off vss cap_cmim w=14u l=14u ; 0.3 pF, holds the kick under 0.3 V
XCG2 g_on vss cap_cmim w=14u l=14u ; 0.3 pF, holds the kick under 0.3 V

* Latch
* A small latch drives the output pull-ups, so the output pull-downs never fight
* a cross-coupled device and the latch ratio holds at slow_cold.
XMPL1 off_l on_l avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1 ; 2x XMPL2, so the latch comes up off with vdd at 0 V
XMPL2 on_l off_l avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1 ; flips an output pull-up gate in 0.7 ns
XMNL1 x_off_l vdd in_n vss sg13_hv_nmos w=32u l=0.45u ng=8 ; 2.5x the latch PMOS at slow_cold
XMNL2 x_on_l vdd in_b vss sg13_hv_nmos w=32u l=0.45u ng=8 ; matches XMNL1, so only XMPL1 and XMPW tip the latch at power-up
XMPCL1 x_off_l g_off off_l off_l sg13_hv_pmos w=24u l=0.4u ng=4 ; clamps off_l
XMPCL2 x_on_l g_on on_l on_l sg13_hv_pmos w=24u l=0.4u ng=4 ; clamps on_l, matches XMPCL1

* Outputs
XMPO1 off_h on_l avdd avdd sg13_hv_pmos w=8u l=0.4u ng=2 ; raises four stack enables and their wire in 2.1 ns at slow_cold
XMPO2 on_h off_l avdd avdd sg13_hv_pmos w=8u l=0.4u ng=2 ; matches XMPO1
XMNO1 x_off vdd s_off vss sg13_hv_nmos w=40u l=0.45u ng=8 ; lowers four stack enables and their wire in 4.3 ns at slow_cold
XMNO2 x_on vdd s_on vss sg13_hv_nmos w=40u l=0.45u ng=8 ; matches XMNO1
* While an output pull-down fights its pull-up, until the latch has flipped, these
* resistors keep the cascode's source some 0.1 V up from vss.
XRO1 in_n s_off vss rppd w=2u l=4u b=0 ; 550 ohm
XRO2 in_b s_on vss rppd w=2u l=4u b=0 ; 550 ohm
XMPCO1 x_off g_off off_h off_h sg13_hv_pmos w=40u l=0.4u ng=8 ; clamps off_h
XMPCO2 x_on g_on on_h on_h sg13_hv_pmos w=40u l=0.4u ng=8 ; clamps on_h

* Keepers
* Each low node is tied to vdd by its complement, so it has a DC level and the
* operating point needs no leakage balance. They are weak, since they fight the
* clamps during the window.
XMKL1 off_l on_l vdd vss sg13_hv_nmos w=0.3u l=4u ng=1 ; 2 uA against the window, settles in 20 ns
XMKL2 on_l off_l vdd vss sg13_hv_nmos w=0.3u l=4u ng=1 ; matches XMKL1
XMKO1 off_h on_h vdd vss sg13_hv_nmos w=0.3u l=4u ng=1 ; matches XMKL1
XMKO2 on_h off_h vdd vss sg13_hv_nmos w=0.3u l=4u ng=1 ; matches XMKL1

* Floors
* A clamped node that starts at 0 V, as at power-up with vdd first, is never lifted
* by its cascode. These followers hold every low node above vdd - Vtn, so the
* avdd devices above it see less than 3.3 V, and stay off once the node is near vdd.
XMFL1 avdd vdd off_l vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ; floor only, off at rest
XMFL2 avdd vdd on_l vss sg13_hv_nmos w=0.3u l=0.45u ng=1 ; floor only, off at rest
XMFO1 avdd vdd off_h vss sg13_hv_nmos w=1u l=0.45u ng=1 ; floor only, lifts its load while the supplies ramp
XMFO2 avdd vdd on_h vss sg13_hv_nmos w=1u l=0.45u ng=1 ; matches XMFO1

* Rest state while vdd is low
* With vdd at 0 V no branch pulls down, so this always-on pull-up (3 uA with vdd
* at 0 V, 1 uA at 1.2 V) and the wider XMPL1 set the latch to off as avdd rises.
XMPW off_l vdd avdd avdd sg13_hv_pmos w=0.3u l=10u ng=1 ; weak against the latch branch

C1 off_h vss 10f ; wire estimate
C2 on_h vss 10f ; wire estimate
C3 on_l vss 5f ; wire estimate
C4 off_l vss 5f ; wire estimate
.ends
