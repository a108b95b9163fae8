* cell, extracted by Magic
.subckt cell VDD VSS A B OUT NB
X1 OUT A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
X2 VSS A OUT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
X3 OUT A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
X4 OUT NB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
.ends cell
