Design review
=============

The plan was reviewed before any design work by reading and hand calculation, and a second review of the plan
followed later. Each finding below is a case that fails the plan as first written. The last column names the
bench or test that now covers it, or says why nothing does yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A kit flip-flop leaks about 117 nA at fast_hot, so a sequencer of a dozen flip-flops alone breaks the
       2 uA power-down limit.
     - high
     - The sequencer's rail comes from an sg13_hv PMOS header that is off under pd, and always-on kit-cell
       clamps hold every control line in its off state.
     - powerdown row at fast_hot, which also prints the sequencer rail's voltage
   * - R2
     - A sequencer that gated its own clock when idle never sampled a later change of sel, nor the release of pd.
     - high
     - No clock gating. Both synchronisers run on the free clock.
     - macro bench (B after 10 idle cycles on A), tests/sequencer_tb.sv
   * - R3
     - With sel held high through power-down, the reset value of the synchronised sel made a false change to B
       in the middle of the wake-up.
     - high
     - The path is chosen from the synchronised sel only at the end of the wake count, and a change is handled
       only once a path is on.
     - macro bench (wakes with sel high), tests/sequencer_tb.sv
   * - R4
     - Nothing drove the sinks or the shunts, so the unselected path's sinks drew current from its sensors, and
       a shunt hung on the 3.3 V driver put avdd on a thin-oxide gate.
     - medium
     - Per-path sink and shunt lines at 1.2 V from the sequencer. Each sink turns on one clock after its source.
     - macro bench checkpoint on the current into each unselected input
   * - R5
     - The Ron bench forced no current through the switches, so it measured stack mismatch, and a single test
       current is off by the stack current.
     - medium
     - Two DC solutions with +100 and -100 uA forced at the outputs, Ron from their difference.
     - tests/test_ron.py, a known 40 ohm resistor with 2 uA injected at its midpoint reads within 1%
   * - R6
     - The SFDR spur search counted DC, and a 5% stack mismatch gives enough differential DC to read as -60 dBc.
     - medium
     - Spurs from twice the bin spacing to 1.6 GHz, DC excluded, on a record that starts once the output has
       settled to 0.05 mV.
     - tests/test_spectrum.py
   * - R7
     - A stacked-diode cascode leaves the PMOS source in triode above a 1.8 V gate at slow_cold, so Ron follows
       the signal.
     - medium
     - Low-voltage cascode bias, about 0.6 V of drop.
     - ron row at slow_cold
   * - R8
     - At avdd 3.6 V rail-to-rail sg13_hv devices in the shifters and drivers see 3.6 V, above the 3.3 V of the
       process specification.
     - medium
     - Shifter outputs have a clamped low level, and discharge devices take their gate drive from vdd.
     - device_stress rows over the macro bench, at every corner
   * - R9
     - With avdd up before vdd and pd high, a shifter latch settles by mismatch and can turn both paths on.
     - medium
     - Each shifter rests in its off state and is held there while vdd is low.
     - supply_ramp bench, avdd first and vdd first
   * - R10
     - At slow_cold the 20 uA reference alone charges the sink bias line in 27 to 42 ns, and the wake budget
       counted one synchroniser cycle too few.
     - medium
     - pd releases the bias at once, without the clock, and a timed boost speeds the bias lines.
     - wakeup row at every corner
   * - R11
     - With 40 uA and 25 fF on the gate, the overdrive ripple at 100 MHz is 5.2%, and single-ended HD2 reaches
       -57 dBc at slow_hot.
     - medium
     - 50 uA through 6 kohm, and 20 fF or less of gate parasitic.
     - gate_tracking row, and the sfdr bench prints single-ended HD2
   * - R12
     - The SFDR row on the whole macro would have taken 11 to 24 minutes of CI.
     - medium
     - The sfdr bench runs abemux_analog with its controls held by kit buffers.
     - CI wall time in the README
   * - R13
     - At 500 MHz, 23 fF from an unselected input to an output gives only 42 to 44 dB of isolation.
     - low
     - Coupling from an unselected input to an output is held to 5 fF in the layout.
     - isolation row on the extracted core, and core_coupling in signoff/abemux_core.toml (at most 5 fF)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With pd high the sequencer's rail has decayed. If the fall of pd both turned the header on and ended the
       reset, the rail would rise with the reset inactive, and any flip-flop, the wake counter and reset
       synchroniser included, could settle to either value, both paths on among them. Identical cells in
       ngspice start the same way every time, so a bench could pass by luck.
     - high
     - The power gate holds rst from always-on cells until a kit cell senses the rail up, plus about 10 ns. The
       hold is part of the wake-up time.
     - sequencer_reset_release row (rail above 90% of vdd when rst falls). A start with every flip-flop forced
       to the opposite state was run once outside CI, on the sequencer bench, and came up reset. No bench
       of the whole macro forces the flip-flops yet.
   * - S2
     - No row saw the stack current that enters the selected sensor. Ron cancels it, wake-up compared each output
       with its own final value, and SFDR drops DC. A sink falling into triode at a 0.2 V input pushes tens of
       uA into the source.
     - medium
     - A row on the net DC current from both stacks of a side into its sensor over 0.2 to 0.7 V, with
       mismatch, and a wake-up row on the settled output against the source voltage. The sink was widened.
     - selected_input_current and wakeup_offset rows
   * - S3
     - After sel changes, sel is still in its synchroniser for two or three clocks, so ready stays high with the
       old sensor connected. A 0-1-0 pulse of sel during a changeover could also raise ready for the wrong path.
     - medium
     - ready is forced low whenever the sel pin differs from the path that is on.
     - macro bench checkpoints (ready falls within 1 ns of sel, and is never high with the wrong path on),
       tests/sequencer_tb.sv with short sel pulses
   * - S4
     - Bandwidth and isolation are limits on the extracted core, but the plan ran them on the schematic only,
       where a 20 fF layout coupling that breaks isolation cannot appear.
     - medium
     - A configuration of kind analog for abemux_core carries both rows at their locked limits, with benches
       that place the extracted core, net-to-net capacitance included, inside abemux_analog.
     - the core is drawn, and abemux_core has its layout key in signoff/abemux.toml, so every bench that holds the
       core runs its extraction; signoff/abemux_core.toml adds DRC, LVS and the coupling row

Review of the first landing
---------------------------

These cases were found by reading the netlists and the waveforms of the first landing.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Each path turn-off and the power-down pulled 2.1 to 2.7 mA out of the outgoing sensor, and dragged the
       held output from 0.60 V to 0.23 V within 3 ns, because the shunt came on while S1 and S2 still conducted.
     - high
     - The shunt rises one clock after its source falls. The gate driver starts the discharge only after the
       shifter has turned the source off, keeps the sinks on until then, and holds the shunt off until a copy
       of the gate discharge has emptied a capacitor, under pd too, so the wait follows process and temperature.
     - deselect_current row on the macro bench (at most 0.3 mA, met at every corner), the deselect block bench,
       tests/sequencer_tb.sv
   * - L2
     - One side of the unselected pair driven alone reached both outputs at -57 dB as common mode, through the
       shared sink gate line. The locked bench drives both sides in antiphase and cannot see it.
     - medium
     - Each path's sink gate line hangs from vbn through its own 5 kohm resistor.
     - isolation_single row (at least 45 dB at each output side), on the extracted core
   * - L3
     - The level shifter put 3.31 to 3.38 V across its output cascode at avdd 3.6 V, vdd 1.08 V and -40 C, at ss,
       sf and fs.
     - medium
     - Slower input pull-downs, a resistor under each output cascode and larger clamp gate capacitors.
     - shifter stress on the level_shifter bench at every crossing (make crossings, doc/crossings.rst)
   * - L4
     - The worst SFDR sample at slow_hot was 69.9 dBc and gate tracking missed at 8.4 to 9.0%.
     - medium
     - A 290 fF MIM capacitor across each stack resistor. The tracking bench now holds the whole core, drives
       path A differentially and prints the error against the input and against the gate's own 1 MHz transfer.
       In the drawn core the gate and replica tracks ride over plates of their own switch's input or midpoint.
     - gate_tracking and gate_tracking_dynamic rows on the extracted core, both met once each cell's straps
       stopped crossing the other cell's plates (design notes), sfdr_stretch
   * - L5
     - The stack current into the selected sensor reached 5.3 to 11.4 uA with mismatch against 5 uA.
     - medium
     - A sink reference of ten units and stack sinks with four times the bottom area and twice the top width.
     - selected_input_current row, open after the recorded attempts (signoff/pending has its figure)

Review of the second landing
----------------------------

These cases were found by reading the netlists, the sequencer and the measurement scripts of the second landing,
and by benches run beside its CI run on 83cc7c4.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - ready rose before the outputs had settled. At ready's rising edge after wake-up the outputs were 1.31,
       2.66, 1.65 and 0.84 mV from their final values (tt, slow_cold, slow_hot, fast_hot), and 2.4 to 2.6 mV
       from their sources at each changeover at slow_cold. The macro bench compared them 10 ns after ready.
     - high
     - ready rises two clocks after the sinks instead of one, since each path's sink gate line relaxes through
       its 5 kohm resistor with a time constant of about 12 ns after the path turns on.
     - ready_settled row on the macro bench (output against its source at every rise of ready, at most 1 mV)
   * - M2
     - SFDR fell to 59.4 and 58.5 dBc at slow_hot and fast_hot for a tone at a 0.40 V common mode, and the
       bandwidth at a 0.2 V input was 826 MHz at fast_hot. Every SFDR and bandwidth bench ran at 0.45 V only.
       The self-cascode sinks left saturation below about 0.25 to 0.3 V at 125 C.
     - high
     - The sinks' top devices are 0.25 um long instead of 0.5 um, in the stacks and in the bias's sink
       reference, so the sink stays saturated down to a 0.2 V source at 125 C with less drain capacitance.
     - sfdr_low and sfdr_high rows (0.40 and 0.50 V, 8 samples, at least 60 dBc) beside the locked sfdr row, in
       one run of the sfdr bench. The bandwidth bench prints every path at 0.2, 0.45 and 0.7 V.
   * - M3
     - The shunt interlock's margin with mismatch and the outgoing inputs at the ends of the range.
     - checked
     - None needed. The deselect bench with 8 samples at each corner gave 0.070 to 0.136 mA at a changeover
       and 0.071 to 0.189 mA at power-down, against 0.3 mA.
     - deselect_current row on the macro bench, the deselect block bench
   * - M4
     - Every bench fed ibias from a mirror on its own 3.3 V with only junction capacitance on the pin. With
       0.5 pF on the pin and the mirror on 3.6 V the charge collected under pd went into the reference diode at
       wake-up, and wake-up took 102.7 ns at slow_hot.
     - medium
     - The bench reference is a mirror on avdd with 0.5 pF on its pin in every bench. The bias empties the
       pin's charge into vss at wake-up while an hv detector sees ref_c above its working level, and the
       reference switch closes over about 0.5 ns so that ref_c does not fall below 0.3 V while the pin still
       stands at avdd.
     - wakeup row at every corner with the loaded reference, device_stress_hv row on the macro bench
   * - M5
     - The level shifter's block bench loaded each output with 190 fF, while a path's shifter drives four
       50 by 0.45 um sg13_hv gates, and its stress margin at 1.08 V and 3.6 V was 3 mV.
     - low
     - The bench holds the real loads as kit devices with the extracted wire capacitance. The worst stress over
       the ten crossings is 3.298 V, so the shifter is unchanged.
     - level_shifter bench at every crossing (make crossings, doc/crossings.rst)
   * - M6
     - With sel pulsed high for 15 ns, ready fell and rose again 0.3 ns after sel returned while the sequencer
       was about to turn path A off and restart it.
     - medium
     - ready is also masked by the first synchroniser stage, and rises only while both stages agree with the
       path that is on.
     - tests/sequencer_tb.sv and the logic bench around the model (ready never falls without a change of the
       request or pd, sel pulses under one, one and two clocks), macro bench with three sel pulses

Review of the plan for zero mode and the drawn macro
----------------------------------------------------

These cases were found by reading the plan's sections on zero mode and the drawn macro against the landed
netlists, sequencer and layout, before any zero circuit existed. Nothing was simulated for the review itself.
Z2 and Z3 concern the drawing, which follows zero mode. Z5 came later, from runs of the whole macro with pd at
other phases of the clock.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - A zero node from vdd at 20 uA is about 14 kohm against 2.2 pF of outputs. After a burst that ended low,
       or from outputs that leaked to 0 V in a long power-down, the common mode would need 80 to 100 ns to come
       within 20 mV, and the skew of the two output switches turns that motion into millivolts of differential.
       A divider from vdd alone also moves 45 mV over 1.08 to 1.32 V.
     - high
     - A switch joins outp and outn, the zero node is about 3 kohm in zero mode only, the band is 50 mV, and
       ready rises five clocks after the zero enable. The node's NMOS enable sits between the divider's two
       resistors, where its resistance holds the node up at low vdd and at the slow process.
     - zero_offset and zero_common_mode rows on the zero block's bench (8 samples at each corner), and
       zero_settle, zero_ready_common_mode and zero_ready_offset on the whole macro from outputs at 0 V and after
       a burst at each end of the input range
   * - Z2
     - Drawing the macro before zero mode would redraw the top, the power gate and the routed sequencer, and
       leave the LEF without the zero pin.
     - medium
     - Zero mode lands on the schematic, the logic and the model first. abemux_zero is a leaf of its own in
       spice/, to be drawn with the other blocks.
     - not yet covered by a check: the blocks other than the core are still schematics
   * - Z3
     - Leaf blocks simulated from their own extractions leave the straps between blocks with neither an estimate
       nor an extraction, and the benches would run the synthesised sequencer while LVS checks the routed one.
       In zero mode each output is held by its 1 pF alone, so 5.7 fF of input coupling breaks 45 dB.
     - medium
     - The benches of the whole macro are to run an extraction with the wiring between blocks and the routed
       sequencer, with a whole-macro coupling row judged in zero mode too.
     - not yet covered: today zero_isolation runs on the extracted core with the zero block and the other blocks
       as schematics
   * - Z4
     - Zero rows with mismatch on the usual benches would add 50 to 100 CPU minutes to CI.
     - medium
     - The zero rows with mismatch run a short bench of the zero block with its loads and the off paths' output
       switches (about 15 s a sample), and the whole macro runs one short zero_settle transient a corner.
     - zero bench and zero_settle bench, and the CI run time in the README
   * - Z5
     - The documents gave wake-up figures of one pd phase as worst cases, counted pd steps from the reset
       release, and gave no power-up order.
     - low
     - They now state the phase, the extra clock and the order.
     - documents only
   * - kept
     - Break before make into zero had about 1 ns of margin at slow_hot if the zero switches closed at the clock
       edge after the path's sources fell, since the series gates take up to 20 ns to discharge there.
     - checked
     - The zero switches close only once both shunts conduct, and each shunt waits for a copy of its series
       gates' discharge, so the margin follows process and temperature.
     - overlap checkpoints of the macro and zero_settle benches, which count the zero switches
