** ------------------------------------------------------------------------------
** unknown_model.spice - a transistor model the tables do not hold
** ------------------------------------------------------------------------------
.subckt kag_wake_bad VDD VSS NA
XC1 NA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=10 MF=1 m=1
XM1 NA NA VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 mult=1 m=1
.ends
