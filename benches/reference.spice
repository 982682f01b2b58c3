* 20 uA reference as a chip gives it: a mirror on avdd with 0.5 pF of reference line on its pin. When the macro
* opens its input, the pin rises toward avdd and brings that charge back at wake-up.
* The mirror's supply follows avdd through a buffer, so that its own 20 uA is not counted as the macro's current.
.subckt bench_reference out avdd
esupply supply 0 avdd 0 1
iset mirror 0 20u
xdiode mirror mirror supply supply sg13_hv_pmos w=10u l=2u ng=2
xmirror out mirror supply supply sg13_hv_pmos w=10u l=2u ng=2
cline out 0 0.5p
.ends
