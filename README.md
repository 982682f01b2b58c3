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

RESULTS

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
