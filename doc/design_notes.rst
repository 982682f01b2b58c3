Design notes
============

Each entry is a failure met while building Abemux, with its cause and the fix that is now in the netlists.

Cascode stress in power-down
----------------------------

With vbpc clamped to avdd and the switch gate discharged to 0 V, the stack's PMOS cascode would see 3.6 V from
gate to drain at fast_hot. We put a small sg13_hv PMOS with its gate at vss between the cascode and the switch
gate, so the cascode's drain stays a threshold above ground. A first 10 um device added about 20 fF of channel to
AC ground and raised the gate tracking error to 10%, so it is now 2 um.

Reference switch starved at slow_cold
-------------------------------------

An sg13_hv NMOS with its gate at vdd needs about 0.8 V of Vgs at slow_cold. As the device that opens the ibias
pin it lifted the pin toward 3.2 V, pushed the bench's mirror into triode and left the stacks at 20 uA. The pin
device now takes its gate from the bias level shifter (3 V of drive), with a thin-oxide switch from vdd below it,
widened to 20 um because 4 um still held the reference to 17 uA.

Second stable state of the source bias
--------------------------------------

The first bias copied the level shifter's clamped low level for the enable replicas in its branches, from a node
fed by vbp. When vbp fell the copy rose, shut the replica off, and vbp stayed at vss. A DC sweep landed there at
tt and at slow_cold, with 1.8 to 1.96 V on the switch gates and 150 to 500 uA into the input. The copy also
assumed a 1.9 V enable level where the shifter gives 0.5 to 1.2 V. It is gone: the replica enables in the bias
now have their gates at vdd, and the stack's series enable is wide enough that its drop hardly depends on its
gate level.

Bias settling
-------------

The 20 uA reference alone took 40 to 57 ns to settle the bias lines. A first wake-up boost that also pulled vbpc
through its resistor overshot by 0.5 V. The boost now pulls only vbp and pushes only vbn, for about 10 ns set by a
copy of the reference emptying a 150 fF capacitor, and the vbp branch runs at 40 uA so that the vbpc resistor
could be halved.

Sink output resistance
----------------------

A single sg13_lv NMOS sink lost 10% of its current between 0.45 V and 0.2 V at the input, even at 2 um length, and
pushed that current into the sensor. The sink is now a self-cascode, which cut the loss to about 5% at the low
end.

Level shifter that could not flip
---------------------------------

A single cross-coupled stage failed at tt: the pull-down could not overcome a latch PMOS whose gate sat at the
clamped low level, and it drew 921 uA without flipping. The shifter is now a small latch that drives a separate
output stage, so the output pull-downs never fight a cross-coupled device.

Clamped low level starved the pull-ups
--------------------------------------

A PMOS cascode with its gate at vdd stops a falling node near vdd + |Vtp|, about 2.0 V at slow_cold, which left
the avdd pull-ups about 0.1 V of overdrive. on_h reached only 1.75 V with 205 uA flowing. For a short window after
each edge the cascode gate on the falling side now goes to vss, so the node drops to 0.7 to 0.9 V. The first
window, from delay inverters with 2 um channels, lasted 7 ns. With 1 um channels it lasts 2 to 4 ns.

Shifter latch ratios
--------------------

With the lower low level, the latch PMOS at slow_cold had 2.2 V of overdrive against about 1 V on the hv NMOS
and stalled. The latch PMOS are now 2 um and 1 um against 32 um of NMOS. With avdd ramping first at fast_hot
the latch came up on until avdd reached 2.5 V, because the off side carried twice the branch capacitance. The
branches are now matched and only the off-side latch PMOS is twice as wide.

Low nodes not lifted with vdd first
-----------------------------------

A clamped node that starts at 0 V is never lifted by its cascode, which put 3.07 V across the load (3.37 V at
avdd 3.6 V). hv NMOS followers with their gates at vdd now hold every low node above vdd - Vtn.

Power-down leakage of always-on cells
-------------------------------------

Eight kit delay cells in the reset hold leaked 46 nA each at fast_hot, and a MOS delay capacitor with vdd on its
gate leaked about 100 nA through the thin oxide. The reset hold now uses an rppd and a MIM capacitor. A 60 um
header leaked 6.8 nA at fast_hot, so it is 40 um.

Reset released before the rail was up
-------------------------------------

The decoupling capacitor on the sequencer's rail slowed its rise, so the first reset hold released rst at 74% of
vdd. The hold after the rail sensor is now about 10 ns, and rst releases with the rail above 99% of vdd.

Shared reset inverter
---------------------

Yosys's dfflibmap gave every flip-flop its own reset inverter, 46 cells in all. An opt_merge before abc shares
one inverter, for 36 cells. That inverter drives 11 reset pins and takes about 0.87 ns at the slow corners, which
the always-on clamps cover, since they hold the control lines off at once.

Shifter nodes with no DC level
------------------------------

After the clamp-release window closed, the shifter's low output and latch node had nothing pulling on them, so
their level was set by leakage alone, and the operating point of every bench converged only through ngspice's
fallbacks. Four weak cross-coupled sg13_hv NMOS keepers (0.3 um by 4 um) now tie each low node to vdd, gated by
its complement. They carry no current at rest.

Thin-oxide stress in the shifter's window logic
-----------------------------------------------

The macro bench measured 1.67 V across an sg13_lv device at tt, against the 1.5 V of design review R8. A rising
output kicked the clamp's gate line through the channel of the large hv PMOS clamp, so the line overshot to
vdd + 0.34 V and undershot to -0.21 V. The eight devices that drive those lines are now sg13_hv, and each line has
0.15 pF of MIM capacitance to vss. Without the capacitors the lines swung from -0.69 V to 2.07 V and put 3.35 V on
a latch PMOS at fast_hot.

Sink current moving with the input
----------------------------------

The ron bench measured 10 uA of net stack current into the selected input at tt. The sources were flat within
0.02 uA over the input range, but the self-cascode sink went from 47.2 to 52.4 uA between 0.2 and 0.7 V, because
its middle node sat near 0.1 V and left the top device in triode at a 0.2 V input. The top device is now 80 um by
0.5 um and the bottom one 10 um by 0.5 um, with the bias's sink diode matched. A single long device was worse,
because of DIBL. The wider sinks put about 4 pF of gate on vbn, so the wake-up push into vbn went from about 80 to
about 110 uA. At 160 uA vbn overshot and took 53 ns to settle at fast_hot.

Floating stack nodes kicked below ground
----------------------------------------

The macro bench measured 3.9 V across an sg13_hv stack source at tt, against the 3.3 V of design review R8.
While a path is off, the nodes between the series enable, the source and the cascode had no DC path. The
operating point put them near 0 V and the falling src_off edge kicked them to -0.28 V, so the source saw vbp,
clamped to avdd, against a negative node. A nanoamp diode-connected PMOS from avdd now holds the enable-source
node near avdd - |Vtp| while the path is off, and a diode-connected hv NMOS from the discharge line holds the
protection node near vdd - Vtn. Neither touches the switch gate.

The macro bench still measured 3.93 V at tt after that. Under power-down vbp and vbpc are clamped to avdd, so the
node between the source and its cascode had no DC path either, and ngspice's 10 pA/V shunt put it at 0 V. The
same held for the matching nodes of the bias's own source branches, and for the node between the ibias pin's two
switches, which sat near 0 V with the pin open at 3.3 V. Each now has a nanoamp pull-up (a diode-connected
sg13_hv PMOS from avdd, and a thin-oxide PMOS to vdd for the pin switch node), which brought the worst sg13_hv
voltage at tt to 3.55 V and at fast_hot to 3.28 V before the bias's own nodes had theirs.

Operating point that ngspice could not find
-------------------------------------------

With the first level shifters, every transient bench reached its operating point only through ngspice's
transient fallback, and three of eight mismatch samples of the sfdr bench at slow_cold failed it altogether. The
same deck with ideal shifters converged at once, so the shifters' latches are the cause. Keepers on every low node
of the shifter gave each node a DC level but did not make Newton converge. The configuration now sets the
transient operating point's step to 10 ns (ngspice's optran) and adds 10 pA/V from every node to ground, and with
that every sample tried converges. A shifter whose operating point converges directly is still to be designed.

To shorten CI we tried a 2 us transient operating point instead of 10 us. It gave the same Ron and SFDR at tt,
but at slow_cold it left slow nodes short of their DC levels, and the Ron sweep, starting from that state, fell
back to a new operating point at a dozen of its points and took 20 minutes a run. The operating point runs for
10 us again. The Ron bench now makes both of its current directions in one nested sweep, so it needs one
operating point instead of two.

Newton and gmin stepping always failed on these benches and took about 70 s of the 160 s operating point of the
ron bench at tt, so ngspice now starts with source stepping (optran 0 0 1), and the 10 us transient follows when
that fails too. Single runs outside CI gave the same figures to four digits on the ron bench at tt, the sfdr bench
at tt sample 1 and fast_hot sample 3, bandwidth at slow_cold, isolation, power and wake-up at tt. With other
runs sharing the machine, the ron run took 91 s instead of 139 s, bandwidth 83 s instead of 113 s and isolation 83 s instead of 103 s, while the two
sfdr runs took 195 s and 203 s against 156 s and 208 s.

Shunt on while the series switches still conducted
--------------------------------------------------

In the macro bench at tt each path turn-off and the power-down pulled 2.1 to 2.7 mA out of the outgoing
sensor, and the held output fell from 0.60 V to 0.23 V within 3 ns. The shunt was the inverse of src_en, and
the power gate raises the shunts together with rst, so the shunt came on within a gate delay while S1 and S2
took about 3 ns to discharge. The discharge also fought the stack source until the level shifter had turned it
off. The sequencer now raises a shunt one clock after its source falls, the gate driver starts the discharge
after an RC delay of 2.5 to 4.7 ns that covers the shifter, and a second RC delay holds the shunt off for a
further 2.6 to 5 ns, which also covers power-down. The peak current is now 0.19 to 0.23 mA (row deselect_current).

That first interlock missed at slow_hot, where the CI run on c6e5c28 measured 0.594 mA out of inp_a when path A
turned off. The core's discharge devices sink only 21 uA at slow_hot (52 uA at tt), so a series gate needs about
11 ns to fall to 0.3 V, and the shunt, one clock after the source, met S1 with 0.95 V still on its gate. A fixed
RC delay cannot follow the MOS speed, and with 0.7 V inputs the power-down at fast_hot pulled 0.52 mA as well. The
second RC delay is now a copy of the discharge device that empties a 0.54 pF capacitor, precharged while src_en
is high, and the shunt may rise once the copy is below an inverter's threshold. In the deselect block bench three
steps missed before that. A 0.6 pF copy waited longer than needed. With 0.54 pF alone fast_hot still read
0.154 mA, because the 0.3 ns shunt edge kicked the floating midpoint through the off S1, so the shunt now rises
in about 2 ns. The remaining 0.10 to 0.15 mA came from the sinks, which went off with src_en while the stacks
still ran, and the sinks now stay on until the discharge starts. The macro bench then read 0.233 to 0.255 mA at
the four corners, of which about 0.225 mA at the power-down is the tone's own signal current through B's sensor.
In the CI run on b731775, with the gate tracks laid over input plates (next entry), it read 0.300 to 0.329 mA.
The tone alone then drives 0.294 mA through B's sensor at slow_hot, since each input carries about 540 fF, and
the row is open again.

That figure measured the bench's stimulus more than the turn-off, since an ideal switch opening in the middle of
the tone interrupts the same 0.29 mA. The macro bench now stops B's tone 55 ns before the power-down, with a
second source of opposite sign, so every turn-off starts from steady inputs. A run of the macro bench at tt
outside CI then read 0.117 mA, set by the changeover that turns A off, with 0.096 mA at the power-down. In the
CI run on 387f87f the row read 0.067 to 0.135 mA over the four corners, worst at fast_hot, and it is met.

Common-mode crosstalk through the sink bias
-------------------------------------------

With one side of the unselected pair driven alone, both outputs moved at -57.4 dB at tt, and vbn at -35 dB.
The off path's 80 um sink gates couple its input onto vbn through their gate-drain capacitance, and every sink
shared that line. Each path's sink gate line now hangs from vbn through its own 5 kohm rppd, so the off path
moves only its own line. The single-sided isolation is 94 to 106 dB on the schematic over the four corners.

Level shifter cascode above 3.3 V
---------------------------------

At avdd 3.6 V, vdd 1.08 V and -40 C the shifter's output cascode saw 3.31 to 3.38 V at ss, sf and fs. Its
source fell faster than its drain could follow, and at sf the gate kick took the clamp gate to -0.5 V. A 40 kohm
rppd in series with the input pull-down gates slows the edge, 550 ohm under each output cascode shares the
voltage, and the clamp gate capacitors are 0.3 pF instead of 0.15 pF. The worst over the ten crossings is now
3.297 V, 3 mV under the limit.

Gate tracking with the stack resistor alone
-------------------------------------------

The gate tracking error at 100 MHz was 8.4 to 9.0% against the input. Breaking the gate node down at tt gave
3 fF of wire estimate, about 2.7 fF equivalent for the protection device, 0.6 fF for the discharge device and
about 4 fF for S1's own capacitance through the body term, all against 7.7 kohm of resistor and replica. A
290 fF MIM capacitor across each stack resistor carries the gate's AC current, which brought the error to 6.1 to
7.0% on the schematic. Note that this error also counts the gate's intended 1.088 slope (the replica's
threshold follows the switch's), so the bench now prints the error against the gate's own 1 MHz transfer too,
4.6 to 5.1% on the schematic.

On the drawn core the same bench reads 9.8% against the input and 13.5% against the 1 MHz transfer at tt. Each
series gate has about 23 fF to vss in the extraction, most of it from the vss shields beside the tracks that join
a cell's two halves, against the 20 fF that the plan allowed for the whole gate.

Gate wiring of the drawn core
-----------------------------

Magic counts a wire's fringe to the substrate as capacitance to vss, and on the p cell gate1 had 22.4 fF and rep1
36.1 fF of it, from the Metal4 tracks, the Metal2 straps up from the switches and the stack capacitor's plates.
A netlist experiment put the cost at about 0.16 points of the dynamic error per fF to vss, against 0.007 per fF
to the cell's own input. We tried three wirings, measured on the tracking bench at tt with the p cell alone
driven. Riding the gate and replica tracks on Metal4 over a Metal3 plate of their switch's input or midpoint
gave 7.42% against the input and 11.06% against the 1 MHz transfer, because a plate below keeps only about a
quarter of a Metal4 edge's fringe off the substrate. Metal1 floors of the same nets under the straps gave 6.46%
and 9.64%. Metal4 guards of the plate's net beside the riders, floors under the capacitors, and Metal5 and
TopMetal1 rings around them gave 5.31% and 7.03%, with gate1 at 6.4 fF and rep1 at 4.1 fF to vss. Closed rings
came within 8 um of the output rails and raised core_coupling to 2.02 fF, so they are open on that side
(1.49 fF at worst now).

With path A driven differentially, as in use, the tracking bench reads 5.7 to 6.7% against the input at the
four corners and meets gate_tracking. Against the 1 MHz transfer the p cell reads 7.3 to 7.8%, but the n cell
reads 9.3 to 9.9%, since its straps cross the p cell's plates and the antiphase coupling works against its gate,
so gate_tracking_dynamic stays open. The plates and floors raised the input and midpoint capacitance from about
150 to about 540 fF, which took bandwidth at fast_hot from 1104 to 952 MHz. SFDR did not follow the tracking: the
worst sample at fast_hot went from 68.1 to 67.6 dBc and at tt from 80.7 to 77.7 dBc, so fast_hot's distortion is
not set by the gate tracking. These figures are from signoff sim runs of single benches outside CI.

Stack current into the selected sensor
--------------------------------------

The first attempt, a wider self-cascode sink, left 5.3 to 11.4 uA with mismatch. The second made the sink
reference ten units at 100 uA, so that its own offset, which every sink shares, fell below one stack's. In a
short deck of the bias and one path with 24 seeds it gave 6.6 to 7.4 uA, with the stacks' own sinks (about 2 uA
sigma a side) and the sink's compression at 0.2 V left. The third gave the stack sinks four times the bottom
area and twice the top width, which gave 2.2 to 5.17 uA on the ron bench (8 samples at each corner), worst at
slow_hot. At 125 C a saturated self-cascode needs about 0.27 V, so the sink loses current below a 0.3 V input,
and the reference's drain sits at 0.21 to 0.38 V where the stacks' drains follow the input. A fourth variant
with 320 um tops and 30 um bottoms met the row at 4.69 uA, but its drain capacitance on the input and midpoint
took SFDR to 58.4 dBc at slow_hot, under the specification's 60 dBc, so it was dropped. A reference whose drain
sits at mid-range, or a lower stack current, would be the next step.

First drawings of the core
--------------------------

The first GDS failed the kit's deck on NWell enclosure of the ntap inside thick oxide (NW.e1), on thick-oxide
spacing (TGO.e, two runs 0.8 um apart, now merged), on contact sizes in the mirrored slots (CntB, boxes were
snapped edge by edge to 155 and 165 nm and are now snapped by corner and size) and on Metal1 pads over 0.3 um
fingers (M1.d). Its wiring came to 3,830 fF, with 207 fF on a midpoint and 87 fF on a series gate, because every
column had its own long Metal2 strap next to the others. Each transistor now has a bar above and below with one
strap a terminal and one via a column, and the tracks are 1 um apart, which gave 2,222 fF. The p gates then had
50 fF against 27 fF on the n gates, since the p halves sit farther apart, so the nets that join a cell's halves
are drawn as long as the longest of their kind. LVS found two slips while the script changed (input tracks in
both rows, which left each input open, and supply tracks moved to Metal4 with the joining nets).

A planted fault that redrew the core
------------------------------------

The layout script reads the switch cell's netlist, so the replica fault of signoff/abemux.toml, which moves
XREP1's source from the input to vss, also changed the drawing. The script laid each replica's gate over a plate
of the replica's own source net, which for the faulted cell was vss. The redrawn core came out 13 um taller with
hundreds of Metal4 pieces tied to nothing, and Magic's extraction of it had not finished after 18 minutes, where
the core takes 6 s, so the fault check of the CI run on 4e56ad5 timed out after 60 minutes. A replica's gate now
rides on the plate of the switch it copies. The drawing of the good netlist is unchanged (KLayout's layout diff
finds none), and the faulted core is drawn at the same size as the good one. It extracts in 5 s, and `signoff run signoff/abemux.toml --only faults` catches the fault, with ron_flatness at up
to 473% at slow_hot. The fault is now judged on gate_tracking instead, because the tracking bench runs in
seconds where the ron bench takes two minutes a corner. With the fault it read 73.8 to 77.7% over the four
corners in the CI run on 387f87f.

The sequencer through the stock flow
------------------------------------

The first floorplan, at 40% utilisation, stopped in the power grid (PDN-0185). The stock grid's TopMetal1 straps
need a core about 54 um wide, and that core was 48 um. At 25% the core is 61 x 60 um. With the platform's
17.5 um core margin the pins sat 1 um from the power rings' via stacks, and the detailed router took 12 passes
to clear one Metal3 spacing error between VDD and clk. A 25 um margin routes clean in 4 passes.

The bound from the sel pin to ready first failed by 3.64 ns. OpenSTA subtracts an output's delay from a
set_max_delay bound, so 2 ns from sel less the 5 ns output delay left -3 ns. That pair now has its own 7 ns
bound, which leaves sel 2 ns to the ready pin, as to its synchroniser. check_setup also listed sel and rst
without input delays until each got a zero input delay on clk.

Bias wake-up against the wake count
-----------------------------------

The model's first fit took one wake time for the whole bias, until both vbp and vbn were within 5% of their
step. At slow_hot that was 43.8 ns, and the logic bench with the slow_hot parameters caught four source turn-ons
41 to 43 ns after pd fell, before it. The two lines serve different devices. vbp feeds the stack sources, which
the sequencer turns on 40 to 50 ns after pd falls, and it settles in 15.9 to 28.0 ns over the four corners. vbn
feeds the sinks, which turn on a clock later, and it settles in 30.5 to 43.8 ns. The model now has a wake time
for each line and gives a source or sink no current before its own line has settled, and the logic bench checks
each enable against its own line (`make model` at revision d63644a+changes). A fourth wake clock would have added 10 ns to the
wake-up, which reads 88.6 ns against 100 ns at slow_cold.

The model of one pole
---------------------

The first model had one output pole and one gate tracking pole. The transistor AC runs showed that each side is
a ladder of three nodes, and that the drawn n cell carries about 114 fF more at its pin and 74 fF more at its
midpoint than the p cell. One tracking pole missed the gate's lag at 1 GHz by 40%. The model now has the pin and
midpoint capacitance of each side, rising below 0.25 V where the sinks leave saturation, a share of Ron for each
switch and two tracking poles. The logic bench's settling time had used the load alone and failed nine checks by
0.4 to 2.4 mV once the ladder was in, so it now takes the model's own slowest time constant.

CI time with the model, the logic bench and the flow
----------------------------------------------------

The first CI run with the model bench, the logic bench, the flow and their faults took 1875 s for `make test`
(6469f51), over the 30 minutes that CI aims at. The spec check was CPU-bound, 12,200 CPU seconds in 1560 s on
eight cores, and the 32 SFDR samples took the largest share. The SFDR bench now takes a 20 ps step instead of
10 ps. Over the 16 samples at tt and fast_hot that gave the figures of the CI run on 6469f51 within 0.004 dB, and
one tt sample ran in 82 s instead of 129 s, the two run side by side.

Cells side by side in each row
------------------------------

Each row held its cells p n n p, so the n cell's halves sat between the p cell's, and the p cell's input and
midpoint plates ran the length of the row under the n cell's riders. Every strap from an n gate or replica up to
its rider crossed both p plates, and with path A driven differentially, as in use, that coupling works against
the n gate. gate_tracking_dynamic read 9.25 to 9.91% on the n cell and 7.30 to 7.79% on the p cell in the CI run
on b731775.

The first redrawing placed the halves of each cell side by side, p p n n, so each cell's plates, riders and
shields lay over its own devices and the two cells shared their track levels. No strap of one cell crossed the
other's plates, and each input left its row at the nearer end. The plates were half as long, and the core was
573 x 142 um (81,363 um2) instead of 573 x 163 um. This drawing met the row, but the two sides of a path no
longer shared a centroid, which the specification asks of the layout, so it was dropped. The entry on the inner
cell's tracks has the drawing that replaced it. The figures below are from `signoff sim` runs of single benches on revision
61356fd, tracking at each corner with the worse of the p and n cells first.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Gate tracking against its 1 MHz transfer, n and p cell, %
     - 6.60, 6.51
     - 6.51, 6.42
     - 6.97, 6.88
     - 6.91, 6.82
   * - Gate tracking against the input, %
     - 6.05
     - 5.60
     - 5.74
     - 6.62
   * - Bandwidth, MHz
     -
     -
     - 1122
     - 1084
   * - Isolation at 500 MHz, dB
     - 76.0
     - 75.7
     - 73.2
     - 74.3
   * - Isolation with one unselected side driven, dB
     - 71.6
     - 71.1
     - 69.1
     - 70.1
   * - Core coupling, largest, fF
     - 1.18
     - 1.25
     - 1.34
     - 1.23

Before, the same benches read 952 and 981 MHz of bandwidth at fast_hot and slow_hot, 75.5 to 78.4 dB of isolation
and 68.2 to 70.5 dB with one side driven (CI run on 6d32ee5). The sfdr bench without mismatch read 68.4 dBc at
fast_hot (`--samples 0`, revision 61356fd). The three planted faults that redraw the core drew it at
573.4 x 141.9 um, it extracted in 3 to 10 s, and LVS refused the replica strapped to the cell input. With the
replica source on vss the tracking bench read 82.4% against the input at tt and 81.2% at fast_hot (revision
e41719f). The macro bench at tt and fast_hot found no failed checkpoint, with 3.19 and 3.28 V on sg13_hv devices,
1.42 and 1.48 V on sg13_lv devices and 0.093 and 0.111 mA out of a deselected sensor (revision 1f17227).

Level shifter bench load
------------------------

The shifter's block bench loaded each output with 190 fF, while a path's shifter drives the four stack enables of
its two cells, 50 by 0.45 um sg13_hv gates, from off_h, and the bias shifter drives the bias's pin switch and two
clamps from en_h. The bench now holds one shifter of each kind with those devices as kit devices, 142 fF of wire
on a path's off_h (112 fF of src_off_a in the drawn core's extraction and 30 fF to the shifter) and 20 fF on en_h.
At tt off_h now falls in 3.1 ns and rises in 1.5 ns (revision e41719f), against 1.9 and 1.0 ns with the old load
(revision 83cc7c4), and at slow_cold in 4.3 and 2.1 ns. The worst sg13_hv stress over the ten crossings is 3.298 V
at low_vdd_high_avdd, against 3.297 V with the old load, so the shifter is unchanged
(`python3 scripts/crossings.py --bench level_shifter -j 2` on revision e41719f). The margin of 2 mV there is set
by the output and latch cascodes, and the load does not move the latch cascode.

Inner cell's tracks nearest the devices
---------------------------------------

Each row again holds its cells p n n p, so each path's two sides share one centroid. The n cell, whose halves sit
together in the middle, now takes the track levels nearest the devices, and its plates, riders and internal
nets span only its own part of the row. A vss shield closes its levels off, and the p cell's plates and riders
run the length of the row above it. Every n strap therefore ends below the p plates, and the p straps rise in
the p cell's own parts, where the n cell has no plate. The n input cannot run along its own level to the row's
edge without passing under the p cell's gate straps, so it leaves on a Metal2 riser at the plate's outer end,
under the p plates, to a track outside every other level, next to the vss track, and runs on it to the left
edge. That riser couples an input to an input and not to a gate. In the extraction it adds 0.32 fF from inn_a to
inp_a and 0.47 fF to the p cell's midpoint, and at most 0.013 fF to a p replica and nothing to a p gate.

The first drawing of this kind read 7.42 to 8.00% on the n cell against the 1 MHz transfer, worst at slow_hot,
and 6.87 to 7.37% on the p cell (`signoff sim signoff/abemux.toml tracking` at the four corners, on revision
c9793f2+changes). It met the row by 3 thousandths of a point. The n input plate spanned only the n cell's input
straps, 150 to 310 um along the row, while the n riders run the whole n part, 141 to 425 um, so 115 um of each
rider lay over the bare substrate, and the n cell's gate1 had 10.7 fF to vss against 7.7 fF on the p cell's. A
plate now reaches as far as its riders, which brought the n cell's gate1 to 6.8 fF and the row to the figures
below, with the p cell now the worse one. They are from `signoff sim` runs of single benches on revision
cbdf95e, tracking at each corner with the worse of the p and n cells first.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Gate tracking against its 1 MHz transfer, p and n cell, %
     - 6.96, 6.47
     - 6.87, 6.36
     - 7.37, 6.86
     - 7.29, 6.82
   * - Gate tracking against the input, %
     - 5.97
     - 5.56
     - 5.67
     - 6.48
   * - Bandwidth, MHz
     -
     -
     - 1042
     - 1009
   * - Isolation at 500 MHz, dB
     - 75.8
     - 75.4
     - 72.9
     - 74.0
   * - Isolation with one unselected side driven, dB
     - 71.7
     - 71.2
     - 69.1
     - 70.3
   * - Core coupling, largest, fF
     - 1.14
     - 1.22
     - 1.32
     - 1.19

The core is 573 x 177 um (101,460 um2), DRC-clean with an LVS match (`make layout JOBS=2`). It is 14 um taller
than the p n n p drawing before, because the two cells no longer share levels in the middle of the row. Since
the n cell's wire cannot reach into the p cell's parts, its nets are shorter than the p cell's, and the two
sides of a path no longer carry the same wire. In the extraction inp_a has 578 fF and inn_a 402 fF, and the p
midpoint 617 fF against 439 fF on the n midpoint. The sfdr bench without mismatch reads 69.5 dBc at slow_hot and
68.4 dBc at fast_hot (`--samples 0`, revision c9793f2+changes, the drawing of cbdf95e). The macro bench at tt and
fast_hot found no failed checkpoint, with 3.19 and 3.28 V on sg13_hv devices, 1.42 and 1.48 V on sg13_lv devices
and 0.118 and 0.116 mA out of a deselected sensor (same drawing). The three planted faults that redraw the core
draw it at 572.9 x 177.1 um, DRC, LVS and extraction take 11 to 20 s with extraction at 3 to 4 s, and LVS refuses
the replica strapped to the cell input. With the replica source on vss, gate_tracking reads 75.6 to 79.7% over the
four corners (copies of revision cbdf95e with each patch applied).

Sinks out of saturation at 125 C
--------------------------------

A 0.8 Vpp differential tone at a 0.40 V common mode, where each side swings down to 0.2 V, read 58.5 dBc at
fast_hot with nominal devices, against 68.3 dBc at 0.45 V and 77.0 dBc at 0.50 V (`signoff sim
signoff/abemux.toml sfdr --corner fast_hot --samples 0`, with the three-record bench of the next entry on
83cc7c4+changes). The sinks were the cause. We put one stack sink of five units against the bias's ten-unit
reference in a scratch ngspice deck with nominal devices, fed it 100 uA and swept its drain. At slow_hot the
self-cascode's middle node sat at 0.161 V with the drain at 0.2 V, so its 0.5 um top device was in triode, and
the capacitance seen at the drain at 100 MHz was 363 fF at 0.2 V against 144 fF at 0.45 V (360 and 142 fF at
fast_hot). That channel charge moving onto the input and the midpoint with the signal made the distortion.

We first tried a low-voltage cascode with a second gate line, the top device's gate about 0.1 V above the
reference's drain through an rppd in the reference branch. In the same scratch deck its drain capacitance stayed
near 70 fF down to 0.25 V, but its current still rose by 2.1 uA from 0.2 to 0.7 V at slow_hot and by 2.3 uA at
fast_hot (top 16 by 0.5 um and bottom 16 by 2 um a unit). The top device's DIBL lifts the middle node by about
35 mV over that range, and at 125 C the bottom device needs about 4 kT/q, 0.14 V, to saturate, so two saturated
devices do not fit under 0.2 V. It would also have brought a new line into every cell, so we did not take it
further. A scan of 192 self-cascode proportions in the scratch deck (top 8 to 48 um by 0.25 to 0.7 um, bottom 4
to 32 um by 1 to 3 um a unit) showed the same trade. A shorter or wider top keeps the drain capacitance flat but
lowers the output resistance, and no size kept the current within 3.3 uA over 0.2 to 0.7 V at both slow_hot and
fast_hot with less than 70 fF of capacitance rise at 0.2 V.

The top device is now 0.25 um long, with the same width, and so is the reference's. In the scratch deck the
drain capacitance at 0.2 V fell to 197 fF at slow_hot and 208 fF at fast_hot, with 144 fF at 0.45 V, and the
gate area on vbn fell from 100 to 60 um2 a sink. With nominal devices the SFDR bench now reads 69.4, 76.8 and
76.9 dBc at fast_hot at common modes 0.40, 0.45 and 0.50 V, and 71.9, 78.7 and 78.9 dBc at slow_hot. The
bandwidth at a 0.2 V input level is 920.6 MHz at fast_hot and 960.0 MHz at slow_hot, against 826 and 862 MHz in
the design review, and 955.8 and 985.3 MHz at 0.45 V (`signoff sim signoff/abemux.toml bandwidth`, one corner
at a time, on ae1e437). The bias block bench settles vbn_a within 1% in 68.7 ns at slow_hot instead of 95.4 ns,
with the same wake-up push. With 8 mismatch samples the worst reads 68.9, 75.0 and 75.1 dBc at fast_hot and 71.5, 76.8 and 76.9 dBc
at slow_hot at common modes 0.40, 0.45 and 0.50 V (`signoff sim signoff/abemux.toml sfdr --corner CORNER -j 2` on
9fe9666). A 0.35 um top gave 63.6 dBc at a 0.40 V common mode at fast_hot (on
ae1e437+changes), too little margin for mismatch, so we kept 0.25 um.

SFDR at three common modes in one run
-------------------------------------

The SFDR rows at common modes 0.40 and 0.50 V share the run of the locked rows at 0.45 V. The bench's common mode
stays at 0.45 V for the first record, from 20 ns, then moves to 0.40 V and to 0.50 V in 2 ns ramps, each 18 ns
before its record. The tone itself is unchanged, and scripts/spectrum.py reads each record as before and checks
that each has settled to 0.05 mV. One operating point serves all three. The drift over the later records was
0.009 to 0.025 mV at fast_hot and slow_hot with nominal devices, and the figures at 0.45 V were the same as those
of the single-record bench to 0.001 dB. A separate run at 0.40 V gave 58.45 dBc on 83cc7c4 where the stepped
record gave 58.50 dBc.

One fast_hot sample of the single-record bench took 40 s of CPU on 83cc7c4, and the three-record bench takes
101 to 122 s, two runs side by side. Over the 32 samples of CI that adds about 2,300 CPU seconds, about
5 minutes of wall time on eight cores. Three separate benches would have tripled the operating points as well.

Stack current into the selected sensor with the short sink top
--------------------------------------------------------------

The ron bench with 8 mismatch samples at fast_hot read 4.34 to 6.32 uA with the 0.25 um top, against 5 uA,
and 4.05 uA with nominal devices (`signoff sim signoff/abemux.toml ron --corner fast_hot -j 2` on ae1e437). With
nominal devices the net current runs from -2.6 uA at 0.2 V to +4.1 uA at 0.7 V, so it is the sinks' output
resistance and not their matching that sets it. A 0.35 um top gave 3.42 to 5.64 uA (on ae1e437+changes), and the
0.5 um top of 83cc7c4 gave up to 5.45 uA in CI. With the low-voltage cascode and the 192 self-cascode sizes of
the entry above, these are the attempts on this row since the sinks' headroom was raised. A self-cascode at
50 uA cannot hold its current within 1 uA over 0.2 to 0.7 V at 125 C without the drain capacitance that breaks
SFDR at a 0.40 V common mode. A lower stack current, which scales the error with it, would be the next step, but
it moves the gate tracking, the wake-up and the on-resistance with it.

ready for a state the sequencer was about to leave
--------------------------------------------------

ready was the registered ready_q masked by the sel pin alone. With sel pulsed high for 15 ns and back, on the
whole macro at tt and slow_cold, ready fell at once and rose again 0.3 ns after sel returned, since path A was
still on. In the RTL the same pulse then turned A off 7 ns later, turned B's sources on for 20 ns and brought A
and ready back 67 ns after sel returned, so a converter that started to sample on ready lost its input within
10 ns. ready is now also masked by the first synchroniser stage, and ready_q rises only while both stages agree
with the path that is on. A pulse that a clock edge caught holds ready low until the restarted path is ready
again. A pulse that no edge caught never reaches the path, and ready comes back as sel returns.

The sequencer's bench and the logic bench now fail whenever ready falls without a change of sel or a rise of
rst (pd in the logic bench), and both drive sel pulses under one clock, of one clock and of two clocks. The RTL
before this change failed that check eight times in the sequencer's bench. The macro bench pulses sel high three
times while A is ready: for 4 ns between two clock edges, for one clock and for two clocks. In `signoff sim
signoff/abemux.toml macro --corner tt,slow_cold` on revision 83cc7c4+changes, ready fell only at the seven
changes of sel and at the power-down, and came back 59.6 and 79.6 ns after the end of the two caught pulses.

ready before the outputs had settled
------------------------------------

In the CI run on 83cc7c4 ready rose one clock after the sinks, 80.5 to 80.8 ns after pd at tt and the slow
corners, while the outputs were still 1.31, 2.66, 1.65 and 0.84 mV from their final values (tt, slow_cold,
slow_hot, fast_hot), and 2.4 to 2.6 mV from their sources at each changeover at slow_cold. A copy of the wake-up
bench that also saved the bias lines showed the cause at slow_hot. As a path turns on, its sink gate line vbn_a
is kicked 0.09 V above vbn, and it relaxes through its 5 kohm resistor with a time constant of about 12 ns, while
vbp carries a smaller kick from the four sources. The reference had settled by then. The sequencer now raises
ready two clocks after the sinks instead of one. The wake-up's own figure (outputs within 1 mV) does not depend on
ready, so it is unchanged by that.

scripts/macro.py now reads both outputs against the selected sources at every rise of ready (ready_error_mv,
row ready_settled). In `signoff sim signoff/abemux.toml macro` on revision 83cc7c4+changes it reads 0.60 mV at tt
and 0.76 mV at slow_cold, the worst at the restart of A after a caught sel pulse. The wake-up copy read 0.91 mV
at slow_hot, so the margin is about 0.1 mV there, and a faster sink line would widen it.

Reference pin charge at wake-up
-------------------------------

The bench reference is now a mirror on avdd with 0.5 pF on its pin. Under power-down the open pin charges to
avdd, and at wake-up that charge went into the reference diode and held vna high for up to 60 ns. A copy of the
wake-up bench on revision 83cc7c4+changes read 98.9 ns at slow_hot and 86.8 ns at tt. The bias now empties ref_c
into vss while an hv detector sees it above its working level. In a copy of the bias_settle bench at slow_hot
vbn then settled in 32.3 ns instead of 93.5 ns and vbp in 46.7 ns instead of 79.8 ns, and the wake-up copy read
88.5 ns at slow_hot and 72.2 ns at fast_hot. Three attempts failed on the way. A pull-up switched by en_b kicked
the detector's output to 1.59 V at the power-down (device_stress_lv at tt), so its gate is now at vss with a
switch under the detector. A detector twice as long left the pin at 1.1 V at slow_cold, and vbpc took 102 ns.
With the dump in place the macro bench at fast_hot still read 3.36 V across XOPC, since XOPN pulled ref_c to
0.2 V while XOPC's gate was low and the pin at 3.6 V. Making XOPN, XOPU and the dump wait about 2.4 ns for the
bias shifter made it worse, 3.39 V on the sg13_hv side and 1.73 V on the sg13_lv side (macro bench at fast_hot),
so it was taken out. A short deck of the bias, its shifter and the bench reference at fast_hot showed the cause:
on the sharp edge of en, ref_c fell to 0.25 V by charge sharing with the empty vna before XOPC conducted, which
put 3.35 V across XOPC. XOPN and XOPU now take en through 10 kohm of rppd and switch over about 0.5 ns, so ref_c
stays above 0.31 V (3.28 V across XOPC in that deck). A 20 or 30 kohm resistor was worse, 3.33 and 3.42 V, since
the dump then pulled ref_c down alone. The macro bench reads 3.29 V at fast_hot in the CI run on 7b01d95, and
the wake-up 61.5 to 80.1 ns over the four corners.

Mismatch of the zero node's divider
-----------------------------------

The first zero node was a divider of 0.5 um wide rppd (15 and 8.7 um long) between a PMOS enable on vdd and an
NMOS enable on vss. With 8 mismatch samples at tt its common mode read 3.2 to 18.1 mV from 0.45 V, a sigma of
5.2 mV, from the resistors alone (`signoff sim signoff/abemux.toml zero --corner tt -j 2` on revision
0922f68+changes). The resistors are now 2 um wide with four times the length, and the same run read 0.3 to 2.5 mV.

Zero node against vdd
---------------------

The plain divider follows vdd, so the common mode of zero mode read 40.9 to 45.8 mV from 0.45 V over slow_cold,
slow_hot and fast_hot with 8 samples each, worst at slow_cold (`signoff sim signoff/abemux.toml zero --corner
slow_cold,slow_hot,fast_hot -j 2` on revision 0922f68+changes). It met its 50 mV, but the outputs then had to come
within 4 mV of their final level to enter the band, and from 0 V that took 57 to 66 ns at slow_cold. We tried
three ways of letting the bottom enable's on-resistance, which rises at low vdd and at ss, lift the node where the
divider sags. Each was a short deck of the divider alone at the four corners with vdd at 1.08, 1.2 and 1.32 V,
run through `signoff sim` and not kept.

- The enable at vss, 1 um wide, made it worse: the node spread over 101 mV across the four corners, against
  96 mV for the plain divider. At 125 C its resistance rises by about a third, which lifts fast_hot, where vdd
  already lifts the node.
- The enable above the bottom resistor, with its source near 0.35 V, cancelled vdd at tt (26 mV over 1.08 to
  1.32 V). At slow_cold its higher threshold put the node 48 mV above the other corners, and the Thevenin
  resistance rose to 8 kohm where the enable nears saturation.
- The enable between two resistors, with its source near 0.2 V, is what we kept. There its resistance hardly
  moves with temperature. The node spans 0.430 to 0.474 V over the four corners, the Thevenin resistance is 2.4
  to 4.8 kohm and the current at most 137 uA.

The same enable at 0.26 um with the same W/L, for half the mismatch, dropped the node to 0.36 V at slow_cold and
spread it over 91 mV, so the enable stays at 0.13 um. Its mismatch gives the common mode a sigma of 2.4 mV at tt
and 4.1 mV at the slow corners.

Leakage of the zero node's enable
---------------------------------

With the node's PMOS enable at 20 um and 0.13 um, the zero block drew 261 to 352 nA from vdd under power-down at
fast_hot, with 8 samples, from that device alone (same run as above). At 0.3 um it draws 72 to 78 nA for the
whole block, of which 42 nA is that device in a short deck of it alone, and its drop at 130 uA grows from 10 to
19 mV to 29 to 43 mV over the corners. The divider was retuned with it.

Zero switches at slow_cold
--------------------------

Near a 0.45 V common mode at slow_cold and 1.08 V both devices of a transmission gate are close to threshold.
In a short deck of single devices at that point the PMOS conducted 0.08 uS per um of width, a 0.13 um NMOS
64 uS and a 0.3 um NMOS 180 uS, so the common mode depends almost entirely on the side NMOS.

- With side switches of 1 um NMOS and 2 um PMOS and a join switch of 6 and 12 um, all at 0.13 um, the outputs
  started at 0.7 and 0.6 V never entered the bands within the run at slow_cold, and from 0 V they took 32 to 90 ns
  with 8 samples (`signoff sim signoff/abemux.toml zero --corner tt,slow_cold,slow_hot,fast_hot -j 2` on revision
  0922f68+changes). The differential was under 0.1 mV within 20 ns, so the common mode
  through the side switches set the time.
- Side switches of 6 and 18 um with a join of 2 and 4 um, still at 0.13 um, took 21.7 to 52.3 ns from 0 V and
  39.6 to 75.3 ns from 0.7 and 0.6 V at slow_cold (the same command on revision 0922f68+changes, with the sizes
  that revision f71cfea committed).
- The side NMOS is now 12 um at 0.3 um, the side PMOS 6 um, and the join 2 um of NMOS at 0.3 um and 4 um of
  PMOS. Every start settles within 27 ns at every corner, and each output carries 15.5 fF at most.

The zero bench now reads as follows with 8 samples at each corner (`signoff sim signoff/abemux.toml zero --corner
tt,slow_cold,slow_hot,fast_hot -j 2` on revision 6e62bab). Settling is counted from the rise of the switches'
enable, with 1 pF, 100 fF of wiring and the two off paths on each output, and the four starts are outputs at
0 V with the shunts already up, and 0.7 and 0.2 V, 0.7 and 0.6 V, and 0.2 and 0.3 V with the shunts 5 ns
after zero_en.

============================================  =======  =========  ========  ========
Figure                                        tt       slow_cold  slow_hot  fast_hot
============================================  =======  =========  ========  ========
Differential output in zero mode, mV          0.0001   0          0.0011    0.0109
Common mode from 0.45 V, mV                   15.9     14.9       25.4      23.3
Supply current in zero mode, uA               114.0    88.2       86.1      137.5
Supply current under power-down, nA           0.47     0.13       9.5       77.8
Added capacitance of each output, fF          15.0     15.3       15.5      14.9
Settling from 0 V, ns                         16.7     22.8       25.3      10.7
Settling from the other three starts, ns      11.1     26.5       18.4      12.7
Switches open after zero_en falls, ns         0.34     0.47       0.51      0.28
============================================  =======  =========  ========  ========

CI time with zero mode
----------------------

The first CI run with zero mode took 2729 s on 8fcfe30, over the 40 minutes that CI may take. Its spec check
took 2222 s for 16,470 CPU seconds of ngspice, against 12,900 in the CI run on 7b01d95, and its faults 363 s. The
sequencer grew from 14 to 19 flip-flops, and the benches that hold it ran about 40% longer: the macro bench 4569
CPU seconds over its four corners against 3294, and the wake-up bench 1294 against 940. zero_settle added 1674
CPU seconds. In the faults the model fault's four model runs ran two at a time beside the two logic faults.

- zero_settle now runs one burst, at the bottom of the range, instead of one at each end, 380 ns instead of
  540 ns, with a 200 ps step limit. At slow_hot the 200 ps limit gave the same figures as 50 ps within 0.01 ns
  and 0.01 mV, in 413 s against 567 s (`signoff sim signoff/abemux.toml zero_settle --corner slow_hot`, both
  on 4a9e60b+changes, side by side). The top of the range stays covered by the zero block's bench, and a request
  from mid-range by the macro bench.
- The macro bench's zero and tone come 20 ns earlier and it runs 980 ns, the power bench stops 40 ns after its
  window, the model bench runs its four zero cases in Icarus at once, and the control blocks' rows come before
  the macro's so that the short samples end the run.
- The CI run on 87b9fdf with all of these took 2775 s: spec 2349 s and faults 292 s. The four macro runs took
  1183 to 1285 s and started 12 to 16 minutes into the spec check, behind the locked rows' benches, which
  signoff always starts first. The step limit of the macro bench stays at 50 ps, since its sg13_hv stress is
  14 mV under its limit and a longer step can miss a peak. CI time stays open in signoff/pending.

Deselect current after a caught sel pulse
-----------------------------------------

Once scripts/macro.py judged the macro bench by requested state, it took every change away from a path as a
turn-off of that path. At tt it then read 0.178 mA on path B's pins 30 ns after the two-clock sel pulse ended
(macro bench at tt on 4a9e60b+changes), although B's own request had ended. A filter that counted only a path
that conducted during its request then left this event out, and the CI run on 87b9fdf read 0.101 to 0.120 mA.
But the pulse that a clock edge caught does turn B on for about a clock after the pin has gone back, and the
current is that turn-on and turn-off. The script now counts a path that conducts during its request or within
the deselect window after it. On the waveforms of the CI run on 87b9fdf it reads 0.178, 0.265, 0.169 and
0.178 mA at tt, slow_cold, slow_hot and fast_hot, against 0.3 mA.

KLU and shorter runs against CI time
------------------------------------

The macro bench at a 100 ps step limit gave the figures of the 50 ps CI run on 87b9fdf at tt and fast_hot within
0.3 mV of sg13_hv stress, 2.3 mV of sg13_lv stress and 0.01 ns of every checkpoint, with a third fewer time
points. The wake-up bench at 100 ps and 250 ns gave its settling within 0.03 ns at tt and slow_cold, and the
power bench at 100 ps its active power to five digits at tt (each `signoff sim` on b80b41d with the change).
KLU in place of ngspice's default solver gave the same waveforms to ten digits on shortened macro and SFDR runs at
tt, whose operating points converged by source stepping and by the transient fallback, and took 9 and 17% less
time. With all three, the CI run on 4cf3c76 (branch ci_time) took 1976 s for the spec check against 2349 s, but
failed: the transient operating point stopped with "timestep too small" on five SFDR samples, the macro bench at
slow_cold and the tracking bench at tt, and the model bench's operating point hit a singular matrix at three
corners. Every failure is in an operating point, before any step limit acts, and of the three changes only KLU
reaches the SFDR, tracking and model benches, so KLU is the likely cause. It was not isolated by a run without
it. None of the three is kept, and the step limits wait for a CI run without KLU.

Kit PCell library in parallel drawings
--------------------------------------

The CI run on c6db924 failed the replica fault of signoff/abemux.toml, because its redraw of the core stopped in
the import of the kit's PCell library with a missing /tmp/via_stack_code_pre.py. The library writes each
preprocessed module under a fixed name in the temporary folder and deletes it after the import, so two drawings
that start together can delete each other's file. Of six drawings of the core started at once on c6db924, one
failed so. layout/drawing.py now gives the import a temporary folder of its own, and four and then six drawings
started at once all passed. The four matched the CI run's GDS in KLayout's layout diff.
