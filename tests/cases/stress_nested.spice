stress node names below a drawn subcircuit
.subckt sg13_hv_nmos d g s b w=1u l=1u
r1 d s 1meg
.ends
.subckt leg top bottom
xupper top top inner bottom sg13_hv_nmos w=1u l=0.45u
xlower inner inner bottom bottom sg13_hv_nmos w=1u l=0.45u
.ends
.subckt block top bottom
xleg top bottom leg
.ends
vtop top 0 1
xcell top 0 block
.end
