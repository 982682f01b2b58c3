# Abemux

Abemux is a 2:1 differential input multiplexer macro in IHP SG13G2. It feeds one channel of the ADC of an
industrial data-acquisition chip. Two sensor pairs come in through 50 ohm, one of them reaches the converter's
1 pF sampling capacitors with more than 800 MHz of bandwidth, and a power-down pin lets the converter sleep
between bursts. A zero pin turns both paths off and ties both outputs to a 0.45 V node, so the converter can
measure its own offset between bursts.

Each side of each path is a T-switch: two series sg13_lv NMOS switches with a shunt to ground at their midpoint.
The series switches are constant-VGST switches. A switched sg13_hv PMOS current source on avdd pushes 50 uA into
each switch's gate, and that current returns to the switch's source through an rppd resistor and a
diode-connected replica of the switch, where a matched sink takes it back out. The gate therefore sits one replica
Vgs plus 0.3 V above the source whatever the signal does, so the on-resistance stays flat over the input range
and the thin oxide never sees more than about 1 V. A SystemVerilog sequencer, synthesised to kit cells, does the
break-before-make and wake-up sequencing. It runs on a rail that a header removes under power-down. A shunt
comes on only one clock after its path's sources go off, and the gate drivers hold it off until the series
gates are down, under power-down too. Each path's sinks hang from the shared sink bias through their own
resistor, so an unselected input cannot move the selected path's sinks. Each sink is a self-cascode whose short
top device keeps it saturated down to a 0.2 V source at 125 C, so SFDR holds at the bottom of the input range.
ready rises two clocks after a path's sinks turn on, once the outputs have settled, and it stays low while a change
of sel is still in the synchroniser. At wake-up the bias empties the charge that the open ibias pin collected
under power-down, so the wake-up does not depend on the reference line's capacitance.

In zero mode (pd at 0, zero at 1) both paths are off with their shunts on, a transmission gate joins outp and
outn, and one from each side ties them to a zero node that an rppd divider makes from vdd, on only in zero mode.
The divider's NMOS enable sits between its two resistors, where its resistance rises at low vdd and at the slow
process and so holds the node near 0.45 V where the divider alone would sag. The zero switches close only once
both paths' shunt drives are up, so they never meet a path whose series gates are still falling. pd overrides
zero and zero overrides sel. zero has its own synchroniser, every change between A, B and zero passes one clock
with nothing on, and ready means that the state the pins ask for is on and settled. In zero mode ready rises five
clocks after the zero enable, once the outputs are in the zero band.

A real-number SystemVerilog model of the whole macro, model/abemux_model.sv, holds Ron against the input, the pin,
midpoint and load capacitance of each side, the gate's tracking poles and the switching delays. The model bench
fits it to transistor runs of the extracted core at each corner and compares its bandwidth with theirs. In zero
mode the model ties each output through a side switch to a Thevenin zero node and joins the two outputs, with the
node's level and the three resistances fitted to a DC run of abemux_zero at each corner. The sequencer's own bench
drives the model in Icarus, and the sequencer goes through the kit's stock OpenROAD flow by
flow/abemux_sequencer.sh. doc/datasheet.rst is the macro's datasheet.

The switch core (four T-switches with their stacks) is drawn by layout/abemux_core.py with the kit's PCells.
Each path is a row with its p and n cells placed p n n p, so that the two sides of a path are common-centroid,
with the switches, shunts and replicas split into halves, the outputs between the rows and the inputs on the left
edge. The inner cell's gate and replica tracks lie nearest the devices, so no strap of one cell crosses the other
cell's input and midpoint plates. It is 567.9 x 177.1 um as `make layout` draws it on 7b01d95.

![Switch core](doc/abemux_core_layout.png)

```
                  S1            S2
  inp_a  50R ---+--||--+-----+--||--+------ outp --- 1 pF
                | stack |    shunt  | stack
  inp_b  50R ---+--||--+-----+--||--+                (the same for inn_a, inn_b and outn)

  outp --+-- zero switch --+-- zero node, 0.45 V from vdd in zero mode only
         +-- join switch --+-- outn

  sel, zero, pd, clk --> sequencer (on vdd_seq) --> always-on clamps --> shifters, drivers --> stacks, sinks,
                                                                      shunts, zero switches
  ibias 20 uA  --> bias mirror --> stack sources and sinks, started straight from pd
```

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| inp_a, inn_a, inp_b, inn_b | input | analog, 0.2 to 0.7 V | input pairs A and B |
| outp, outn | output | analog | to the converter, 1 pF each side |
| sel | input | 1.2 V | 0 selects A, 1 selects B |
| zero | input | 1.2 V | 1 turns both paths off and ties both outputs to the zero node, whatever sel |
| pd | input | 1.2 V | 1 powers the macro down and resets the sequencer |
| clk | input | 1.2 V | 100 MHz, free-running |
| ready | output | 1.2 V | 1 once the state that zero and sel ask for is on and settled |
| ibias | input | analog | 20 uA sourced into the pin |
| vdd, avdd, vss | supply | | 1.2 V core, 3.3 V analog, common ground and substrate |

## Results

The figures below come from one run of `.ci/run` on a clean clone of revision 87b9fdf with an empty HOME
(`signoff run signoff/abemux.toml`, every bench at the four locked corners). Every bench that holds the switch
core simulated its extraction from the drawn layout (capacitance only), so those figures are marked extracted,
although signoff prints "on the schematic" beside every row of this configuration (tool item figure_labels in
signoff/pending). The other blocks, the zero block among them, are schematics with wire estimates. That run ended
`SIGNOFF OPEN` for signoff/abemux.toml, with every failure on the pending list, and `SIGNOFF PASS` for
signoff/abemux_core.toml. Rows with mismatch give the worst of 8 fixed-seed samples at each corner.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Bandwidth, worst of 0.2, 0.45 and 0.7 V inputs, MHz | at least 800 | 1092 | 1138 | 1009 | 966 | extracted | met |
| SFDR at 100 MHz, 0.8 Vpp at 0.45 V, dBc | at least 60 | 82.1 | 82.6 | 79.2 | 78.0 | extracted | met |
| Ron flatness over 0.2 to 0.7 V, % | at most 10 | 3.21 | 3.58 | 2.56 | 2.52 | extracted | met |
| Largest switch Vgs, V | at most 1.25 | 0.92 | 1.01 | 0.95 | 0.81 | extracted | met |
| Isolation at 500 MHz, dB | at least 45 | 75.8 | 75.4 | 72.7 | 74.0 | extracted | met |
| Wake-up to 1 mV, pd released 0.1 ns after a clock edge, ns | at most 100 | 73.1 | 80.1 | 78.1 | 61.5 | extracted | met |
| Active power, mW | at most 1.6 at tt | 1.18 |  |  |  | extracted | met |
| Power-down current, uA | at most 2 at fast_hot |  |  |  | 1.70 | extracted | met |
| Whole macro, failed checkpoints | 0 | 0 | 0 | 0 | 0 | extracted | met |
| Model bandwidth against the transistors', % | at most 10 | 0.59 | 0.73 | 0.40 | 0.40 | model | met |
| Sequencer bench around the model, failed checks | 0 | 0 over the four corners' parameters | | | | model | met |
| Reset test, unknown outputs | 0 | 0 over the four corners' parameters | | | | model | met |
| Stock flow, routing and antenna violations | 0 | 0 | | | | routed sequencer | met |
| Stock flow, setup and hold slack at slow, ns | at least 0 | 1.067 and 0.246 | | | | routed sequencer | met |
| Stock flow, setup and hold slack at fast, ns | at least 0 | 1.503 and 0.075 | | | | routed sequencer | met |

pd is asynchronous. Where the release of the sequencer's reset after pd just misses a clock edge, the wake-up
takes one clock (10 ns) longer than the row above gives.

Rows of our own, for the design reviews' findings and for zero mode:

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Zero mode, differential output with mismatch, mV | at most 0.1 | 0.0001 | 0.0000 | 0.0011 | 0.0109 | schematic | met |
| Zero mode, common mode from 0.45 V with mismatch, mV | at most 50 | 15.9 | 14.9 | 25.4 | 23.3 | schematic | met |
| Zero request to ready, ns | at most 100 | 90.5 | 90.8 | 90.8 | 90.2 | extracted | met |
| Zero mode, common mode from 0.45 V at ready, mV | at most 50 | 14.0 | 11.0 | 24.2 | 21.1 | extracted | met |
| Zero mode, differential output at ready, mV | at most 0.1 | 0.00003 | 0.00013 | 0.00009 | 0.00011 | extracted | met |
| Zero mode, failed checkpoints of the zero_settle bench | 0 | 0 | 0 | 0 | 0 | extracted | met |
| Isolation at 500 MHz in zero mode, dB | at least 45 | 63.0 | 60.7 | 59.1 | 62.4 | extracted | met |
| SFDR at a 0.40 V common mode, dBc | at least 60 | 82.3 | 83.2 | 71.8 | 69.2 | extracted | met |
| SFDR at a 0.50 V common mode, dBc | at least 60 | 81.6 | 82.0 | 81.2 | 80.4 | extracted | met |
| Output against its source at each rise of ready, mV | at most 1 | 0.52 | 0.68 | 0.67 | 0.38 | extracted | met |
| Largest sg13_hv voltage over the macro bench, V | at most 3.3 | 3.139 | 3.127 | 2.737 | 3.286 | extracted | met |
| Largest sg13_lv voltage, switches and replicas aside, V | at most 1.5 | 1.420 | 1.362 | 1.270 | 1.488 | extracted | met |
| Peak current out of a deselected sensor, mA | at most 0.3 | 0.178 | 0.265 | 0.169 | 0.178 | extracted | met, re-measured (below) |
| Stack current into the selected sensor, with mismatch, uA | at most 5 | 5.37 | 6.24 | 5.38 | 6.32 | extracted | missed, open after the recorded attempts |
| Settled output against its source after wake-up, mV | at most 1 | 0.17 | 0.23 | 0.22 | 0.31 | extracted | met |
| Gate tracking against the input at 100 MHz, % | at most 8 | 5.97 | 5.56 | 5.67 | 6.48 | extracted | met |
| Gate tracking against its 1 MHz transfer, % | at most 8 | 6.95 | 6.87 | 7.37 | 7.29 | extracted | met |
| Isolation with one unselected side driven, dB | at least 45 | 72.1 | 71.5 | 69.4 | 70.6 | extracted | met |
| Shifter margin above 0.9 avdd while supplies ramp, V | at least 0 | 0.197 | 0.197 | 0.197 | 0.197 | schematic | met |
| Sequencer rail at reset release, % of vdd | at least 90 | 99.9 | 99.8 | 99.8 | 99.8 | schematic | met |
| Bandwidth of the model, MHz | at least 800 | 1092 | 1138 | 1032 | 1000 | model | met |

The sfdr bench runs one operating point and three records: the tone at 0.45 V for the locked rows, then at 0.40 and
0.50 V. The sinks' short top devices keep them saturated down to a 0.2 V input at 125 C, which raised the worst
SFDR at a 0.40 V common mode from 58.5 to 69.2 dBc at fast_hot. The same change raised the stack current into the
selected sensor, since the short top gives the sink less output resistance. That row stays open with its attempts
in doc/design_notes.rst. The macro bench pulses sel three times while A is ready (under one clock, one clock and
two clocks), asks for zero from A, raises sel during zero, and leaves zero for B. It checks that no two of A, B and
the zero switches are ever on together, that ready never falls without a change of the requested state, and reads
the outputs at every rise of ready, against their sources for a path and against the zero band in zero mode. It
ends with pd during B, so that deselect_current still sees a power-down from a path. The zero_settle bench wakes
the whole macro into zero from outputs held at 0 V, runs a burst on B at 0.2 and 0.3 V, asks for zero again just
after a clock edge, and ends with pd during zero. It releases pd 0.1 ns after a clock edge, as the wake-up bench
does. A wake-up straight into zero whose reset release just misses an edge waits one clock more, and then fails the
100 ns at slow_cold. Every bench feeds ibias from a mirror on avdd with 0.5 pF on its pin. The deselect row is
re-measured from that run's macro waveforms by scripts/macro.py of the final revision. The CI run's own figures
(0.101 to 0.120 mA) left out path B's brief turn-on after the two-clock sel pulse, since that pulse's stretch had
ended before B conducted, and the script now counts a path that conducts within the deselect window after its
request ends. The tracking rows are measured on path A driven differentially, and the p cell is now the worse one.

signoff/abemux_core.toml judges the drawn core alone: zero DRC errors in the kit's KLayout deck, an LVS match,
and the capacitance from an unselected input to either output against 5 fF, in the same CI run. Its planted
fault, a replica strapped to the cell input (tests/faults/replica_source_on_input.patch), is caught by LVS. The
replica fault of signoff/abemux.toml, a replica source on vss, which redraws the core, is caught by gate
tracking. The model fault, S1 typed a decade narrow (tests/faults/switch_width_decade.patch), is caught by the
model's own bandwidth. The two logic faults, the new path's sources turned on in the clock that turns the old
path's off (tests/faults/new_path_same_clock.patch) and the zero enable raised in the clock that turns a path off
(tests/faults/zero_same_clock.patch), are caught by the sequencer's bench around the model. All five were caught
in that run.

The model bench (scripts/model_fit.py) fits the model at each corner from one operating point of abemux_analog
with the extracted core, and the zero state from a DC run of abemux_zero. `make model` on e01261c wrote
model/corners, and `make sfdr-sweep` on ecc2a00 wrote doc/sfdr_sweep.csv, both in the working tree of the
revision they name. The sweep runs the model from 10 MHz to 1 GHz around 0.40, 0.45 and 0.50 V, with no failed
point. Its lowest figure at 100 MHz is 70.0 dBc, at fast_hot around 0.40 V, and its lowest overall is 62.9 dBc
at fast_hot, 0.40 V and 500 MHz, where the specification sets no limit.

The stretch rows for SFDR at 0.45 and 0.50 V are met. SFDR at 0.40 V reaches 69.2 dBc against the stretch 70 at
fast_hot, and bandwidth is 966 to 1151 MHz against 1500. The extraction is capacitance only. doc/crossings.rst
has the block benches at ten crossings of the supply, temperature and process ranges. Its level shifter rows are
from the bench loaded as the macro loads the shifters (revision e41719f), and the other blocks' rows are from
`make crossings` on ca115c9, before the sink, reference and sequencer changes, and were not rerun.
signoff/pending lists every open item with its reason.

The whole `.ci/run` of revision 87b9fdf took 46.3 minutes on an 8-core machine (2775 s), with 2349 s for the
spec check of signoff/abemux.toml and 292 s for its four faults, over the 40 minutes that CI may take. That is
open in signoff/pending as ci_time. The sequencer grew to 19 flip-flops for zero mode, and every bench that holds
it runs about 40% longer than on 7b01d95. The macro bench runs 980 ns for its sel pulses and zero, and the four
macro runs, 20 to 21 minutes each, start only after the locked rows' earlier benches, 12 to 16 minutes into the
spec check. The SFDR bench takes a 20 ps step and four periods a record, ngspice starts its operating point with
source stepping, the replica fault is judged on the tracking bench, each Ron run finds its operating point once
for both current directions, the power, wake-up and macro benches limit ngspice's step to 50 ps and zero_settle
to 200 ps, and the model bench runs its four zero cases at once. doc/design_notes.rst has the attempts.

## Using it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Yosys, Icarus Verilog, KLayout, Magic,
Netgen, OpenROAD with its flow scripts in `$FLOW_HOME`, Python 3 with NumPy, pytest and matplotlib, and the
sign-off command `signoff`. `signoff` is the project's sign-off: only its last line,
`SIGNOFF PASS`, means signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items
in signoff/pending.

Two commands do all the work from a clean clone:

```
make typ     # every bench of the macro at the typical corner, with its results printed
make test    # the project's own tests, then signoff run on each configuration in signoff/
```

`make typ` took 737 s on 8 cores on a clean clone of 387f87f, before zero mode, and was not rerun since. It now also
runs the zero_settle and zero_isolation benches. It prints every figure and says so when a row is
missed, which it is while signoff/pending holds a row at tt, and it still exits 0, since `make test` is the
gate. `make corners` runs the same benches over every corner, with mismatch where a row asks for it.
`make layout` draws the core into build/gds, redraws doc/abemux_core_layout.png and runs DRC, LVS and extraction
through signoff, in about 20 seconds. `make crossings` runs the block benches at the crossings of
doc/crossings.rst, in about 21 minutes with eight cores. CI runs `.ci/run`, which installs what it uses and
calls `make test`. The layout needs KLayout's Python module in `$PYTHON_EXE`, Magic and Netgen.

`make model` runs the model bench at the four corners and writes the fitted parameters to model/corners, in
about 2 minutes on four cores. `make sfdr-sweep` runs the model at each corner's parameters from 10 MHz to
1 GHz and writes doc/sfdr_sweep.csv and doc/sfdr_sweep.png, in about 3 minutes on four cores. Both are recorded
with the revision that made them. `make logic` runs the sequencer's RTL bench and then its bench and reset test
around the model, `make flow` takes the sequencer through the stock OpenROAD flow into build/flow in about a
minute, and `make datasheet SOURCE="CI run on REVISION"` writes the datasheet's table and curves from a finished
signoff run in build/signoff/abemux.

| Path | Contents |
|---|---|
| spice/ | one block a file, hand-written SPICE on the kit's devices |
| rtl/, synth/ | the sequencer and the Yosys script that maps it to sg13g2_stdcell |
| model/ | the real-number SystemVerilog model, its bench, and its fitted parameters at each corner |
| flow/ | the script, settings and constraints that take the sequencer through the stock OpenROAD flow |
| benches/ | the ngspice benches of the specification's rows, block benches under benches/blocks, and the sequencer's benches around the model under benches/logic |
| scripts/ | measurements on the benches' waveforms (spectrum, Ron, settling, checkpoints, device stress), the model's fit and sweep, the logic bench's runner, and the datasheet's table and plots |
| layout/ | the klayout.db script that draws the switch core |
| crossings/ | the configuration of the crossings, run by make crossings |
| signoff/ | the configurations (the macro's rows and the drawn core) with their parts, the copy of the locked limits, and the list of open items |
| tests/ | tests of the measurements, the sequencer's Icarus bench, and the planted faults |
| doc/ | the datasheet with its table and curves, the design review table, the design notes, the crossings, the SFDR sweep and the layout picture |
