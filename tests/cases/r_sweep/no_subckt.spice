* no kag_eota subcircuit here
.subckt other a b
R1 a b 1k
.ends
