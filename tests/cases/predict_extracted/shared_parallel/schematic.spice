* two devices on the same nets, model and L
.subckt cell VDD VSS A B OUT NB
XMA OUT A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 mult=1 m=1
XMB OUT A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 mult=1 m=1
XMC OUT NB VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 mult=1 m=1
.ends
