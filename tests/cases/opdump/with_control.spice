* with_control.spice - a deck that brings its own control block
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
vd d 0 0.9
vg g 0 0.9
xm1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.5 w=5 nf=1
.control
op
.endc
.end
