* 20 uA reference on its own 3.3 V bench supply. When the macro opens its input, the pin rises toward that supply.
.subckt bench_reference out
vsupply supply 0 3.3
iset mirror 0 20u
xdiode mirror mirror supply supply sg13_hv_pmos w=10u l=2u ng=2
xmirror out mirror supply supply sg13_hv_pmos w=10u l=2u ng=2
.ends
