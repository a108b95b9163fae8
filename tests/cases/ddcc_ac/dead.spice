* ------------------------------------------------------------------------------
* dead.spice - test stand-in for kag_ddcc: output railed at VSS
* ------------------------------------------------------------------------------
.subckt kag_ddcc VDD VSS V1 V2 V3 OUT FB IB PD
R1 OUT VSS 1
.ends
