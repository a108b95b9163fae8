* one_pfet.spice - one pfet_01v8_lvt in a subcircuit, for kagtune opdump
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.subckt one d g s b
xm1 d g s b sky130_fd_pr__pfet_01v8_lvt l=0.75 w=5 nf=1
.ends

* |VGS| 0.8 V, |VDS| 0.75 V, |VSB| 0.1 V, between table points in VDS and VSB
vs s 0 1.8
vb b 0 1.9
vg g 0 1.0
vd d 0 1.05
xo1 d g s b one
.end
