* cell, extracted by Magic
.subckt cell VDD VSS A B OUT NB
X6 OUT net_21_5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X1 net_3_7 A net_4_1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X7 VSS NB net_22_9 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
X2 net_4_1 A net_3_7 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X3 OUT net_4_1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X5 net_22_9 B net_21_5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
X4 net_3_7 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
X8 OUT A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1
X9 net_4_1 VDD VSS sky130_fd_pr__res_high_po_0p69 l=3
X10 net_21_5 VDD VSS sky130_fd_pr__res_high_po_0p69 l=3
.ends cell
