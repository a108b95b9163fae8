** ------------------------------------------------------------------------------
** mim_wiring.spice - the MIM cell as extraction writes it
** ------------------------------------------------------------------------------
* kag_wake_mim, extracted by Magic
.subckt kag_wake_mim VDD VSS NA NB NC
X0 NA VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=10
X1 NB NC sky130_fd_pr__cap_mim_m3_1 w=15 l=15
X2 NB NC sky130_fd_pr__cap_mim_m3_1 w=15 l=15
X3 NA NB VSS sky130_fd_pr__res_high_po_0p69 l=36
X4 NC NR VSS sky130_fd_pr__res_xhigh_po_0p69 l=10
Cw0 NA VSS 2.5e-15
Cw1 na NB 1.2f
Cw2 NB NC 7.5e-16
Cw3 VDD VSS 4.1e-15
.ends kag_wake_mim
