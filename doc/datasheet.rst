Abemux datasheet
================

Abemux is a 2:1 differential input multiplexer macro in IHP SG13G2. It passes one of two sensor pairs, each
driven through 50 ohm, to one ADC channel whose sampling capacitors load each output side with 1 pF. The
bandwidth is above 800 MHz at every corner, the series switches hold a constant gate-source voltage so that
their on-resistance barely moves with the signal, and a power-down pin lets the converter sleep between bursts. A
zero pin turns both paths off and presents a differential zero at mid-range, so that the converter can measure
its own offset between bursts.

Every figure here is marked by where it comes from. *Extracted* figures come from transistor benches that
simulate the switch core as extracted from its drawn layout (capacitance only) and the other blocks as
schematics with wire estimates. *Schematic* figures come from benches with no drawn block. *Model* figures come
from the real-number SystemVerilog model, fitted at the same corner. Unless a figure says otherwise, it comes
from one run of `.ci/run` on a clean clone of revision 87b9fdf (`signoff run signoff/abemux.toml`, every bench
at the four corners). signoff prints "schematic" beside every row of that configuration, and we mark each figure
by the netlist that its bench held.

Function
--------

Each side of each path is a T-switch, two series sg13_lv NMOS switches with a shunt to ground at their midpoint.
A switched sg13_hv PMOS current source on avdd pushes 50 uA into each series gate. The current returns to the
switch's source through an rppd resistor and a diode-connected replica of the switch, where a matched sink takes
it back out, so the gate sits one replica Vgs plus 0.3 V above the source whatever the input does. A sequencer
on kit cells turns the paths on and off in a fixed order, and ready tells the converter when the selected path
has settled. In zero mode both paths are off with their shunts on, a transmission gate joins outp and outn, and
one from each side ties them to a zero node that an rppd divider holds near 0.45 V from vdd.

.. code-block:: text

                     S1            S2
     inp_a  50R ---+--||--+-----+--||--+------ outp --- 1 pF
                   | stack |    shunt  | stack
     inp_b  50R ---+--||--+-----+--||--+                (the same for inn_a, inn_b and outn)

     outp --+-- zero switch --+-- zero node, 0.45 V from vdd in zero mode only
            +-- join switch --+-- outn

     sel, zero, pd, clk --> sequencer (on vdd_seq) --> always-on clamps --> shifters, drivers --> stacks, sinks,
                                                                         shunts, zero switches
     ibias 20 uA  --> bias mirror --> stack sources and sinks, started straight from pd

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - inp_a, inn_a
     - input
     - analog, 0.2 to 0.7 V
     - input pair A, selected by sel = 0
   * - inp_b, inn_b
     - input
     - analog, 0.2 to 0.7 V
     - input pair B, selected by sel = 1
   * - outp, outn
     - output
     - analog
     - to the converter's sampling capacitors
   * - sel
     - input
     - vdd
     - path select, synchronised inside
   * - zero
     - input
     - vdd
     - 1 turns both paths off and ties both outputs to the zero node, synchronised inside; sel is then ignored
   * - pd
     - input
     - vdd
     - 1 powers the macro down and resets the sequencer at once, without the clock
   * - clk
     - input
     - vdd
     - 100 MHz, free-running, also during power-down release
   * - ready
     - output
     - vdd
     - 1 while the state that zero and sel ask for is on and settled
   * - ibias
     - input
     - analog
     - 20 uA sourced into the pin from a mirror on a 3.3 V supply
   * - vdd
     - supply
     -
     - 1.2 V core
   * - avdd
     - supply
     -
     - 3.3 V analog
   * - vss
     - supply
     -
     - common ground and substrate

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - avdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Input level, each side
     - 0.2
     -
     - 0.7
     - V
   * - Source resistance, each input
     -
     - 50
     -
     - ohm
   * - Load, each output side
     -
     - 1
     -
     - pF
   * - clk frequency
     -
     - 100
     -
     - MHz
   * - ibias
     -
     - 20
     -
     - uA

We judge four corners: tt (typical process, 1.2 V and 3.3 V, 27 C), slow_cold (slow process, 1.08 V and 3.0 V,
-40 C), slow_hot (slow process, 1.08 V and 3.0 V, 125 C) and fast_hot (fast process, 1.32 V and 3.6 V, 125 C),
with the kit's worst or best resistors and capacitors to match.

Electrical characteristics
--------------------------

Minimum and maximum are taken over the four corners and, where the conditions say so, over 8 fixed-seed
mismatch samples at each. Typical is the tt figure, or the mean of its samples. The table is written by
scripts/datasheet_table.py from the run named below it.

.. include:: characteristics.rst

The table above comes from the CI run on 87b9fdf (`make datasheet SOURCE="CI run on 87b9fdf"`).

One row of our own is not met. The stack current into the selected sensor reaches 6.32 uA at fast_hot against
5 uA, because the sinks' short top devices, which keep SFDR above 60 dBc at the bottom of the input range, give
them less output resistance. It stays open after the attempts in doc/design_notes.rst. The stretch goals are met
for SFDR at 0.45 and 0.50 V, but not at 0.40 V (69.2 dBc at fast_hot against 70), nor for bandwidth (966 MHz at
worst against 1.5 GHz).

The deselect row above was measured by scripts/macro.py as it stood at 87b9fdf, which left out path B's brief
turn-on after the two-clock sel pulse, since the pulse's own stretch had ended before B conducted. The script now
counts a path that conducts within the deselect window after its request ends. Run on the same CI run's
waveforms, it reads 0.178, 0.265, 0.169 and 0.178 mA at tt, slow_cold, slow_hot and fast_hot, against 0.3 mA.

The curves below come from the same run. SFDR against common mode is the worst of the 8 samples of each record. Ron is each side's series pair with 100 uA forced both ways at its
output, and the response is each path's differential gain from the 50 ohm sources.

.. image:: datasheet_ron.png
   :alt: Series Ron of each side against the input level at the four corners

.. image:: datasheet_response.png
   :alt: Frequency response of both paths at the four corners

.. image:: datasheet_common_mode.png
   :alt: SFDR at 100 MHz against the tone's common mode at the four corners

SFDR against frequency
----------------------

The transistor benches measure SFDR at 100 MHz only. The sweep below runs the model from 10 MHz to 1 GHz at
0.8 Vpp differential around 0.40, 0.45 and 0.50 V at each corner (`make sfdr-sweep`, table in
doc/sfdr_sweep.csv). Around 0.45 V at 100 MHz the model reads 87.8, 88.2, 82.0 and 79.6 dBc at tt, slow_cold,
slow_hot and fast_hot, against 83.5, 83.9, 79.3 and 78.2 dBc for the nominal transistors in the model bench of
the same make model run. Its lowest figure at 100 MHz is 70.0 dBc, at fast_hot around 0.40 V, and SFDR falls
with frequency to 62.9 dBc there at 500 MHz, where the specification sets no limit. The sweep (`make sfdr-sweep`
on ecc2a00, after `make model` on e01261c) had no failed point.

.. image:: sfdr_sweep.png
   :alt: SFDR of the model against frequency at the four corners

Switching and wake-up timing
----------------------------

The sequencer counts rising edges of clk. The table gives the edges after an event at which each step happens, as
the RTL sets them. The pd rows, here and in the zero mode's table, count edges from the release of the sequencer's
reset, which the power gate holds after pd falls, so from the pd pin each step comes one or two edges later. pd is
asynchronous. Where the release of the sequencer's reset just misses a clock edge, every step after pd, ready among
them, comes one clock (10 ns) later.

.. list-table::
   :header-rows: 1

   * - Event
     - Step
     - Rising clk edge after the event
   * - pd falls
     - bias starts
     - at once, without the clock
   * - pd falls
     - sources of the selected path on, its shunts off
     - 5th
   * - pd falls
     - its sinks on
     - 6th
   * - pd falls
     - ready rises
     - 8th
   * - sel changes
     - ready falls
     - at once
   * - sel changes
     - sources and sinks of the old path off
     - 3rd
   * - sel changes
     - shunts of the old path asked for, sources of the new path on, its shunts off
     - 4th
   * - sel changes
     - sinks of the new path on
     - 5th
   * - sel changes
     - ready rises
     - 7th
   * - pd rises
     - every control off, shunts asked for, ready low
     - at once, without the clock

ready rises two clocks after the sinks, since each path's sink gate line settles through its resistor for about
a clock after the path turns on. It falls within a gate delay of any change of sel, and stays low while that
change is in either stage of the synchroniser. A pulse of sel that no clock edge catches never reaches the
paths, and ready comes back as sel returns. A pulse that an edge catches turns the path off and on again, and
ready stays low until the restarted path is ready. A change during the wake count is taken only once a path is
on. The two paths are never on together, and a shunt conducts only once the gate drivers see its series gates
discharged.

The sequencer's RTL drives the model in a self-checking Icarus bench, with each corner's parameters in turn. It
wakes with sel either way and into zero, changes over between A, B and zero both ways, sees sel and zero change
at many phases of the clock, together in one clock and in pulses shorter than one clock, of one clock and of two
clocks, changes sel during zero, and meets pd in each state. It fails whenever ready falls without a change of
the requested state or a rise of pd, and whenever zero is enabled while a path conducts. No check failed, and the reset test, which starts every
register unknown, left no unknown output (CI run on 87b9fdf, model). Through the kit's stock OpenROAD
flow at 100 MHz the sequencer routes with no DRC or antenna violation. With a 5% derate its slack is 1.02 ns for
setup and 0.24 ns for hold at the slow corner, and 1.53 ns and 0.073 ns at the fast corner, in the same run.
Both corners use the flow's nominal parasitics, since it has one set of extraction rules.

The analog delays come from the model's fit to a transistor transient at each corner, as model/corners records
them (`make model` on e01261c, model). A switch counts as conducting once its Vgs is within
half the overdrive of its on value, and the bias lines as settled within 5% of their step.

.. list-table::
   :header-rows: 1

   * - Delay, ns
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Source enable to the path conducting
     - 12.0
     - 15.0
     - 13.9
     - 10.2
   * - Source disable to the path open
     - 4.0
     - 5.5
     - 5.8
     - 3.3
   * - Source disable to the shunt allowed
     - 10.1
     - 17.8
     - 20.6
     - 7.4
   * - Release of pd to the source bias settled
     - 19.9
     - 19.8
     - 13.8
     - 27.3
   * - Release of pd to the sink bias settled
     - 9.2
     - 24.8
     - 20.4
     - 31.8

The sources turn on 40 to 50 ns after the release of the sequencer's reset, later than both bias lines settle at
every corner, and the sinks follow one clock later. The wake-up figures of the characteristics table and the curves
below are for pd released 0.1 ns after a clock edge.

.. image:: datasheet_timing.png
   :alt: The macro bench at tt, controls, gate drive of both paths and the differential output

.. image:: datasheet_wakeup.png
   :alt: Wake-up transient at the four corners

Zero mode
---------

The converter measures its own offset by sampling a differential zero at mid-range. With pd at 0 and zero at 1
both paths are off with their shunts on, a transmission gate joins outp and outn, and one from each side ties
them to the zero node. An rppd divider from vdd makes the node, and its NMOS enable sits between the two
resistors, where its resistance rises at low vdd and at the slow process and so holds the node up where the
divider alone would sag. The node is on only in zero mode, with about 3 kohm behind it. The switches close only
once zero_en and both paths' shunt drives are high, and each shunt drive waits for a copy of its series gates'
discharge, so the zero switches never meet a path whose gates are still falling. They open within 0.6 ns of
zero_en falling.

.. list-table::
   :header-rows: 1

   * - State
     - Pins
     - Paths
     - Shunts
     - Zero switches and node
     - ready
   * - power-down
     - pd = 1
     - off
     - on
     - off, node off
     - 0
   * - path A or B
     - pd = 0, zero = 0, sel = 0 or 1
     - the one sel names on
     - the other path's on
     - off, node off
     - 1 once the path has settled
   * - zero
     - pd = 0, zero = 1, sel ignored
     - off
     - on
     - closed, node on
     - 1 once the outputs are in the zero band

pd overrides zero, and zero overrides sel. Every change between A, B and zero turns the outgoing state off at one
clock edge, leaves one clock with nothing on, and turns the new state on at the next edge. zero and sel written
in the same clock give one change, to the state they ask for together. ready falls within a gate delay of any
change of the requested state, and a change of sel during zero is no such change.

.. list-table::
   :header-rows: 1

   * - Event
     - Step
     - Rising clk edge after the event
   * - zero rises
     - ready falls
     - at once
   * - zero rises
     - sources and sinks of the path off
     - 3rd
   * - zero rises
     - zero enable on, both shunts asked for
     - 4th, the switches close once both shunts conduct
   * - zero rises
     - ready rises
     - 9th
   * - zero falls
     - ready falls, zero enable off at the 3rd edge, the path that sel names on at the 4th
     - as for a change of sel
   * - pd falls with zero high
     - zero enable on, then ready
     - 3rd and 8th
   * - pd rises
     - zero enable off, ready low
     - at once, without the clock

The zero mode's figures come from the CI run on 87b9fdf. The zero block's bench holds abemux_zero with 1 pF, 100 fF
of wiring and both off paths' output switches on each output, with 8 mismatch samples at each corner, and the
zero_settle bench runs the whole macro with the sequencer acting, one run a corner. zero_settle counts from the pin
that asks for zero (pd for the wake-up from outputs at 0 V) to the rise of ready. Its zero requests come just after
a clock edge, where they wait longest, and its pd falls 0.1 ns after an edge. A wake-up straight into zero whose
reset release just misses a clock edge waits one clock more, and then fails the 100 ns at slow_cold. The node's
level and resistances are the model's fit to the zero block at each corner (`make model` on e01261c).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - Netlist
   * - Zero node level, V (model fit)
     - 0.436
     - 0.444
     - 0.430
     - 0.474
     - schematic
   * - Zero node resistance, kohm (model fit)
     - 2.87
     - 4.58
     - 4.07
     - 2.42
     - schematic
   * - Common mode from 0.45 V, worst sample, mV (limit 50)
     - 15.9
     - 14.9
     - 25.4
     - 23.3
     - schematic
   * - Differential output, worst sample, mV (limit 0.1)
     - 0.0001
     - 0.0000
     - 0.0011
     - 0.0109
     - schematic
   * - Zero request to ready, ns (limit 100)
     - 90.5
     - 90.8
     - 90.8
     - 90.2
     - extracted
   * - Common mode from 0.45 V at ready, mV (limit 50)
     - 14.0
     - 11.0
     - 24.2
     - 21.1
     - extracted
   * - Differential output at ready, mV (limit 0.1)
     - 0.00003
     - 0.00013
     - 0.00009
     - 0.00011
     - extracted
   * - Isolation at 500 MHz, worst of both pairs in antiphase and each side alone, dB (limit 45)
     - 63.0
     - 60.7
     - 59.1
     - 62.4
     - extracted

The zero node draws 84 to 137 uA from vdd in zero mode over the corners and mismatch samples (zero block bench,
same run), and nothing but leakage outside it. The zero block adds 15.5 fF at most to each output with its
switches open, and the bandwidth moved from 975 to 966 MHz at fast_hot. Under power-down the zero block leaks
about 78 nA at fast_hot, most of it through the node's PMOS enable. The figure below shows the zero_settle bench
at tt: a wake-up straight into zero from outputs at 0 V, a burst on B at 0.2 and 0.3 V, zero again, and pd
during zero.

.. image:: datasheet_calibration.png
   :alt: A calibration between two bursts on the zero_settle bench at tt

Power
-----

Active power is 1.18 mW from both rails at tt with the clock running, against 1.6 mW (extracted, CI run on
87b9fdf). Under power-down the sequencer's rail is switched off by a header, and always-on clamps hold every
control off, the zero enable among them. The macro then draws 1.70 uA from both rails at fast_hot, 125 C and the highest supplies with the
clock stopped and the reference applied, against 2 uA (extracted, same run).

Layout
------

The switch core is drawn by layout/abemux_core.py with the kit's PCells. Each path is a row with its p and n
cells placed p n n p, so the two sides of a path are common-centroid, with the inputs on the left edge and the
outputs between the rows. It is 567.9 x 177.1 um. It has no DRC error in the kit's KLayout deck and matches its
schematic in LVS (signoff/abemux_core.toml in the CI run on 87b9fdf). The bias, shifters, drivers, power gate, zero block and sequencer are not drawn, and their figures come from
schematics with wire estimates.

.. image:: abemux_core_layout.png
   :alt: Layout of the switch core

Integration
-----------

Reference. ibias takes 20 uA sourced from a PMOS mirror on a 3.3 V supply. Under power-down the macro opens the
reference input, so the pin rises toward the mirror's supply, and the mirror must stand that.

Power-down and select. pd and sel are vdd-level inputs. pd acts at once and needs no clock. Keep pd high until both
vdd and avdd are up. ready does not see avdd, so with pd released earlier it can rise while the paths cannot
conduct. Keep clk running from the release of pd until ready rises, and during any change of sel. Hold sel for at
least three clocks.

Sampling. Sample only while ready is high. Between the old path's turn-off and the new path's settling the
outputs float on the converter's capacitors and hold the last level of the old input. Our benches load each
output with a plain 1 pF capacitor. The converter's own sampling switch and the charge it kicks back are not in
them.

Inputs. Each input sees the switch's capacitance and, while its path is on and the sink not yet on, 50 uA of
stack current for one clock. After ready, the net stack current into the selected sensor is a few uA (see the
table), a few hundred uV across 50 ohm.

Simulation settings
-------------------

Our transistor benches run ngspice 45 with the kit's corner libraries (cornerMOSlv, cornerMOShv, cornerRES,
cornerCAP, cornerHBT, cornerDIO) and its OSDI models, one thread a run. A top-level run needs the same options
to find the operating point and to finish:

.. code-block:: text

    .option method=gear reltol=1e-4 rshunt=1e11
    * in .spiceinit or the control block, before the analysis
    optran 0 0 1 10n 10u 0

The level shifters' latches stop ngspice's Newton and gmin stepping at some corners, so the operating point
starts from source stepping and a 10 us transient at a 10 ns step. A failed operating point otherwise falls
back silently to a transient one and can leave the latches metastable. The series switches and replicas carry
their constant Vgs between gate and substrate by design, above the kit model's 1.6 V gate-bulk warning.

For logic and system simulation, model/abemux_model.sv has the macro's pins with the analog ones as reals. Each
analog input is the open-circuit voltage of a sensor behind 50 ohm. It runs in Icarus
(`iverilog -g2012 rtl/abemux_sequencer.sv model/abemux_model.sv ...`) and reads one corner's parameters from
model/corners/CORNER.txt, named by `+model_parameters=FILE`. It holds Ron against the input, the output pole,
the gate tracking pole and the switching delays, and leaves out isolation, noise and the stack current's
mismatch. Its bandwidth is within 0.40 to 0.73% of the transistors' at the four corners (`make model` on
e01261c), against the specification's 10%. In zero mode it ties each output through a side switch to a
Thevenin zero node and joins the two outputs, with the node's level and the three resistances fitted to a DC run
of abemux_zero at each corner.
