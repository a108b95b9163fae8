** ------------------------------------------------------------------------------
** bad_width.spice - a MIM width that is no number
** ------------------------------------------------------------------------------
.subckt kag_wake_bad VDD VSS NA
XC1 NA VSS sky130_fd_pr__cap_mim_m3_1 W=2O L=10 MF=1 m=1
.ends
