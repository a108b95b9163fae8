* ------------------------------------------------------------------------------
* square_law.spice - test stand-in for kag_ddcc: a known second harmonic
* ------------------------------------------------------------------------------
* OUT = s + (s - VREF)^2 / 1 V with s = V1 - V2 + V3, FB ignored, no lag.
* A sine of peak A about VREF gains a second harmonic of A^2/2, so
* THD = 20 log10(A/2): DDCC1 at either window end (OUT 125 mV peak)
* -24.08 dB, DDCC2 (250 mV peak) -18.06 dB. The even term adds the same
* at both extremes, so OUT's peak-to-peak swing stays 0.25 V for DDCC1 at
* the high window end (X 235 mV at +20 deg gives |IN - X| = 125 mV) and
* 0.5 V for DDCC2.
.subckt kag_ddcc VDD VSS V1 V2 V3 OUT FB IB PD
B1 OUT VSS V = v(V1) - v(V2) + v(V3) - v(VSS) + (v(V1) - v(V2) + v(V3) - v(VSS) - {vref}) ^ 2
.ends
