** ------------------------------------------------------------------------------
** short_device.spice - a resistor drawn without its body terminal
** ------------------------------------------------------------------------------
.subckt kag_wake_bad VDD VSS NA
XC1 NA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=10 MF=1 m=1
XR1 NA VSS sky130_fd_pr__res_high_po_0p69 L=36 mult=1 m=1
.ends
