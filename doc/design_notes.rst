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

The bias copies the level shifter's clamped low level for the enable replicas in its branches. That node was fed
from vbp, so when vbp fell the copy rose, shut the replica off, and vbp stayed at vss. A DC sweep landed there at
tt and at slow_cold, with 1.8 to 1.96 V on the switch gates and 150 to 500 uA into the input. A 50 kohm rppd in
the feed now holds it under 20 uA. An operating point started from vbp at vss reaches the right state at tt,
slow_cold and fast_hot, which is evidence and not proof, so the bias needs a start-up row.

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
