+ w=2 l=0.5
* cell, extracted by Magic
.subckt cell VDD VSS A B OUT NB
X1 xi1_n1 A xi1_s1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X2 xi1_s1 A xi1_n1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X3 OUT xi1_n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X4 xi1_s1 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
X5 xi2_n1 B xi2_s1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
X6 OUT xi2_n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X7 VSS NB xi2_s1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
X8 OUT A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
X9 xi1_n1 VDD VSS sky130_fd_pr__res_high_po_0p69 l=3
X10 xi2_n1 VDD VSS sky130_fd_pr__res_high_po_0p69 l=3
Cw0 OUT VSS 1.2e-15
.ends cell
