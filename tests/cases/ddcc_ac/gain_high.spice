* ------------------------------------------------------------------------------
* gain_high.spice - test stand-in for kag_ddcc: V2 path 1% high
* ------------------------------------------------------------------------------
* OUT = V1 - 1.01 V2 + V3 + 0.01 X0, FB ignored, no lag. Hand figures:
* gain_err_v2_pct = +1.0, gain_err_v3_pct = 0, gain_err_ddcc2_pct = 0,
* theta_deg = 0. The constant keeps OUT at VREF in DDCC1 (V2 = X0).
.subckt kag_ddcc VDD VSS V1 V2 V3 OUT FB IB PD
B1 OUT VSS V = v(V1) - 1.01 * v(V2) + v(V3) + {0.01 * x0} - v(VSS)
.ends
