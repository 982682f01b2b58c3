# Abemux

Abemux is a 2:1 differential input multiplexer macro in IHP SG13G2. It feeds one channel of the ADC of an
industrial data-acquisition chip. Two sensor pairs come in through 50 ohm, one of them reaches the converter's
1 pF sampling capacitors with more than 800 MHz of bandwidth, and a power-down pin lets the converter sleep
between bursts.

Each side of each path is a T-switch: two series sg13_lv NMOS switches with a shunt to ground at their midpoint.
The series switches are constant-VGST switches. A switched sg13_hv PMOS current source on avdd pushes 50 uA into
each switch's gate, and that current returns to the switch's source through an rppd resistor and a
diode-connected replica of the switch, where a matched sink takes it back out. The gate therefore sits one replica
Vgs plus 0.3 V above the source whatever the signal does, so the on-resistance stays flat over the input range
and the thin oxide never sees more than about 1 V. A SystemVerilog sequencer, synthesised to kit cells, does the
break-before-make and wake-up sequencing. It runs on a rail that a header removes under power-down.

```
                  S1            S2
  inp_a  50R ---+--||--+-----+--||--+------ outp --- 1 pF
                | stack |    shunt  | stack
  inp_b  50R ---+--||--+-----+--||--+                (the same for inn_a, inn_b and outn)

  sel, pd, clk --> sequencer (on vdd_seq) --> always-on clamps --> shifters, drivers --> stacks, sinks, shunts
  ibias 20 uA  --> bias mirror --> stack sources and sinks, started straight from pd
```

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| inp_a, inn_a, inp_b, inn_b | input | analog, 0.2 to 0.7 V | input pairs A and B |
| outp, outn | output | analog | to the converter, 1 pF each side |
| sel | input | 1.2 V | 0 selects A, 1 selects B |
| pd | input | 1.2 V | 1 powers the macro down and resets the sequencer |
| clk | input | 1.2 V | 100 MHz, free-running |
| ready | output | 1.2 V | 1 once the path that sel names is on and settled |
| ibias | input | analog | 20 uA sourced into the pin |
| vdd, avdd, vss | supply | | 1.2 V core, 3.3 V analog, common ground and substrate |

## Results

Every figure below is from the schematic with estimated wire loads, since the core is not drawn yet. They come
from one run of `.ci/run` on a clean clone of the revision that added the pull-ups on floating stack and bias
nodes, whose `signoff run signoff/abemux.toml` ended `SIGNOFF OPEN`. SFDR and the selected input's current are
the worst of 8 fixed-seed mismatch samples at each corner. Power at slow_cold, slow_hot and fast_hot, and
power-down current at tt, slow_cold and slow_hot, are from `signoff sim` on the power and powerdown benches at
those corners, since the specification gives them at one corner each.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Status |
|---|---|---|---|---|---|---|
| Bandwidth, MHz | at least 800 | 1495 | 1580 | 1396 | 1336 | met on the schematic; extracted core not built |
| SFDR at 100 MHz, 0.8 Vpp, dBc | at least 60 | 85.0 | 89.5 | 69.9 | 70.9 | met |
| Single-ended HD2, dBc | | 61.9 | 62.3 | 60.1 | 59.8 | printed only |
| Ron of S1 and S2 at 0.45 V, ohm | | 39.6 | 34.1 | 45.9 | 51.2 | printed only |
| Ron flatness over 0.2 to 0.7 V, % | at most 10 | 3.23 | 3.58 | 2.61 | 2.57 | met |
| Largest switch Vgs, V | at most 1.25 | 0.92 | 1.01 | 0.95 | 0.81 | met |
| Isolation at 500 MHz, dB | at least 45 | 109.1 | 107.8 | 101.9 | 108.5 | met on the schematic; extracted core not built |
| Wake-up to 1 mV, ns | at most 100 | 71.1 | 71.3 | 71.4 | 60.9 | met |
| Active power, mW | at most 1.6 at tt | 0.89 | 0.77 | 0.79 | 1.03 | met |
| Power-down current, uA | at most 2 at fast_hot | 0.03 | 0.02 | 0.07 | 1.40 | met |
| Whole macro, failed checkpoints | 0 | 0 | 0 | 0 | 0 | met |

Rows of our own, for the design review's findings:

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Status |
|---|---|---|---|---|---|---|
| Largest sg13_hv voltage over the macro bench, V | at most 3.3 | 3.28 | 3.11 | 3.11 | 3.28 | met |
| Largest sg13_lv voltage, switches and replicas aside, V | at most 1.5 | 1.42 | 1.36 | 1.27 | 1.46 | met |
| Stack current into the selected sensor, with mismatch, uA | at most 5 | 10.8 | 11.4 | 8.5 | 10.3 | missed, open |
| Settled output against its source after wake-up, mV | at most 1 | 0.12 | 0.09 | 0.28 | 0.24 | met |
| Gate tracking error of one stack at 100 MHz, % | at most 8 | 8.6 | 8.4 | 8.6 | 9.0 | missed, open |
| Shifter margin above 0.9 avdd while supplies ramp, V | at least 0 | 0.197 | 0.197 | 0.197 | 0.197 | met |
| Sequencer rail at reset release, % of vdd | at least 90 | 99.9 | 99.9 | 99.9 | 99.8 | met |

The stretch rows miss: SFDR reaches 69.9 dBc against 70 in one sample at slow_hot, and bandwidth is 1336 MHz
against 1500 at fast_hot. signoff/pending lists every open item with its reason: the two missed rows above,
the drawn and extracted core, the model, the logic bench and flow, three planted faults, and the crossings.
The planted replica fault (tests/faults/replica_on_ground.patch) is caught by the Ron flatness row.

`.ci/run` took 26 minutes on an 8-core machine, 1575 s of it in `make test`. The macro bench is the longest
single run, about 13 minutes at each corner.

## Using it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Yosys, Icarus Verilog, Python 3 with NumPy
and pytest, and the sign-off command `signoff`. `signoff` is the project's sign-off: only its last line,
`SIGNOFF PASS`, means signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items
in signoff/pending.

Two commands do all the work from a clean clone:

```
make typ     # every bench of the macro at the typical corner, with its results printed
make test    # the project's own tests, then signoff run on each configuration in signoff/
```

`make typ` takes about 13 minutes on 8 cores. It prints every figure and says so when a row is missed, which
it is while signoff/pending holds a row at tt, and it still exits 0, since `make test` is the gate.
`make corners` runs the same benches over every corner, with mismatch where a row asks for it. CI runs
`.ci/run`, which installs what it uses and calls `make test`.

| Path | Contents |
|---|---|
| spice/ | one block a file, hand-written SPICE on the kit's devices |
| rtl/, synth/ | the sequencer and the Yosys script that maps it to sg13g2_stdcell |
| benches/ | the ngspice benches of the specification's rows, and block benches under benches/blocks |
| scripts/ | measurements on the benches' waveforms (spectrum, Ron, settling, checkpoints, device stress) |
| signoff/ | the configuration, the copy of the locked limits, and the list of open items |
| tests/ | tests of the measurements, and the sequencer's Icarus bench |
| doc/ | the design review table and the design notes |
