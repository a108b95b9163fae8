* two amplifier copies and an output device, for the mapping cases
.subckt cell VDD VSS A B OUT NB
XI1 VDD VSS A OUT NB amp
XI2 VDD VSS B OUT NB amp
XMT OUT A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
.ends

.subckt amp VDD VSS IN OUT NB
XM1 N1 IN S1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=2 mult=1 m=1
XM2 OUT N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 mult=1 m=1
XM3 S1 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 mult=1 m=1
XR1 N1 VDD VSS sky130_fd_pr__res_high_po_0p69 L=3 mult=1 m=1
.ends
