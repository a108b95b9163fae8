** ------------------------------------------------------------------------------
** mim_cell.spice - MIM and resistor cell of the wake hand figures
** ------------------------------------------------------------------------------
.subckt kag_wake_mim VDD VSS NA NB NC
*.PININFO VDD:B VSS:B NA:B NB:B NC:B
XC1 NA VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=10 MF=1 m=1
XC2 NB NC sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=2 m=2
XR1 NA NB VSS sky130_fd_pr__res_high_po_0p69 L=36 mult=1 m=1
XR2 NC NR VSS sky130_fd_pr__res_xhigh_po_0p69 L=10 mult=1 m=1
.ends
