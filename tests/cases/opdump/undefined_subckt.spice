* undefined_subckt.spice - an instance of a cell the deck does not define
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
vd d 0 0.9
xo1 d 0 kag_absent
.end
