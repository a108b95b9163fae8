* ------------------------------------------------------------------------------
* lag_pole.spice - test stand-in for kag_ddcc: one pole at 500 MHz
* ------------------------------------------------------------------------------
* OUT = (V1 - V2 + V3) / (1 + jf/500 MHz), FB ignored. Hand figures:
* theta_deg = atan(50/500) = 5.711 deg; |H(50 MHz)| = 1/sqrt(1.01), so every
* 50 MHz path error against its own ideal is -0.4963%, and the ratios 0.
.subckt kag_ddcc VDD VSS V1 V2 V3 OUT FB IB PD
B1 A VSS V = v(V1) - v(V2) + v(V3) - v(VSS)
R1 A P 1k
C1 P VSS 0.31831p
E1 OUT VSS P VSS 1
.ends
