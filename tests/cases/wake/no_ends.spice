** ------------------------------------------------------------------------------
** no_ends.spice - a subcircuit that is never closed
** ------------------------------------------------------------------------------
.subckt kag_wake_mim VDD VSS NA
XC1 NA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=10 MF=1 m=1
