** ------------------------------------------------------------------------------
** fet_cell.spice - one transistor of each table device
** ------------------------------------------------------------------------------
.subckt kag_wake_fet VDD VSS G1 D1 D2 G3
*.PININFO VDD:B VSS:B G1:I D1:B D2:B G3:I
XM1 D1 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* the native device shares the diode's node
XM3 D2 G3 VSS VSS sky130_fd_pr__nfet_03v3_nvt L=0.6 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
