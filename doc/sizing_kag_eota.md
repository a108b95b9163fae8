# kag_eota sizing report

Written by sizing/kag_eota.tcl from the tt, 27 C tables and ngspice runs of netlist/kag_eota.spice.

## 1. Window

The arctan law for a typical span of 80 degrees gives the targets below; the prediction is at tt, 27 C, 1.6 V.

| quantity | target | predicted |
|---|---|---|
| R at VC_hi = 0.85 V (r_lo) | 1484.3 ohm | 805.9 ohm |
| R at VC_lo = 0.60 V (r_hi) | 6826.2 ohm | 5023.0 ohm |
| Rconv | | 3347.9 ohm |
| degeneration RD | | 1938.6 ohm |
| XR, VCN1, VCN2 | | 1.034, 1.435, 1.317 V |

## 2. Tuning curve

Each point is predicted from the V-to-I, the tail mirror and the degenerated input pairs.

| VC (V) | reference (uA) | tail device (uA) | gm input (uS) | Gm (uS) | R (ohm) | IDD (uA) |
|---|---|---|---|---|---|---|
| 0.600 | 3.33 | 6.66 | 138.3 | 121.9 | 5023.0 | 209.4 |
| 0.625 | 4.20 | 8.41 | 168.1 | 144.5 | 3574.6 | 230.4 |
| 0.650 | 5.17 | 10.34 | 198.8 | 166.7 | 2688.3 | 253.6 |
| 0.675 | 6.21 | 12.42 | 229.8 | 187.9 | 2114.6 | 278.6 |
| 0.700 | 7.31 | 14.62 | 260.5 | 208.0 | 1725.8 | 305.0 |
| 0.725 | 8.48 | 16.95 | 291.0 | 227.0 | 1449.3 | 332.9 |
| 0.750 | 9.69 | 19.38 | 320.8 | 244.7 | 1247.0 | 362.0 |
| 0.775 | 10.95 | 21.90 | 349.8 | 261.2 | 1094.3 | 392.3 |
| 0.800 | 12.25 | 24.49 | 377.7 | 276.5 | 976.7 | 423.4 |
| 0.825 | 13.58 | 27.17 | 405.4 | 291.0 | 881.7 | 455.5 |
| 0.850 | 14.95 | 29.90 | 431.8 | 304.4 | 805.9 | 488.3 |

## 3. Headroom at the crossings

The least VDS - VDSAT of each saturated device over VC_lo and VC_hi and X at X0 and X0 +- 0.216 V, from ngspice .op of the schematic netlist (switches are left out). The budget is 50 mV.

| device | ss -40 1.52 | ff 125 1.52 | sf -40 1.52 | fs 125 1.52 |
|---|---|---|---|---|
| xdut.xo1.xm1 | +24 mV at 0.85 0.216 (short) | -44 mV at 0.85 0.216 (short) | -19 mV at 0.85 0.216 (short) | -36 mV at 0.85 0.216 (short) |
| xdut.xo1.xm2 | +221 mV at 0.85 -0.216 | +127 mV at 0.85 -0.216 | +211 mV at 0.85 -0.216 | +145 mV at 0.85 -0.216 |
| xdut.xo1.xm3 | +11 mV at 0.85 0.216 (short) | +269 mV at 0.85 0.216 | -87 mV at 0.85 0.216 (short) | +370 mV at 0.85 0.216 |
| xdut.xo1.xm4 | +107 mV at 0.60 0.216 | -30 mV at 0.85 -0.216 (short) | +61 mV at 0.85 -0.216 | +48 mV at 0.85 -0.216 (short) |
| xdut.xo1.xm9 | +50 mV at 0.85 -0.216 | +5 mV at 0.85 -0.216 (short) | +68 mV at 0.85 -0.216 | -14 mV at 0.85 -0.216 (short) |
| xdut.xo1.xm10 | +91 mV at 0.85 -0.216 | +54 mV at 0.85 -0.216 | +118 mV at 0.85 -0.216 | +28 mV at 0.85 -0.216 (short) |
| xdut.xo1.xm5 | +58 mV at 0.60 -0.216 | -315 mV at 0.85 -0.216 (short) | +143 mV at 0.60 -0.216 | -365 mV at 0.85 -0.216 (short) |
| xdut.xo1.xm6 | +220 mV at 0.85 0.216 | -62 mV at 0.85 0.216 (short) | +196 mV at 0.85 0.216 | -55 mV at 0.85 0.216 (short) |
| xdut.xo1.xm7 | -129 mV at 0.85 0.216 (short) | -194 mV at 0.85 0.216 (short) | -123 mV at 0.85 0.216 (short) | -217 mV at 0.85 0.216 (short) |
| xdut.xo1.xm8 | -144 mV at 0.85 0.216 (short) | -196 mV at 0.85 0.216 (short) | -142 mV at 0.85 0.216 (short) | -210 mV at 0.85 0.216 (short) |
| xdut.xo2.xm1 | +126 mV at 0.85 -0.216 | +55 mV at 0.85 -0.216 | +110 mV at 0.85 -0.216 | +68 mV at 0.85 -0.216 |
| xdut.xo2.xm2 | +39 mV at 0.85 0.216 (short) | -73 mV at 0.85 0.216 (short) | +16 mV at 0.85 0.216 (short) | -58 mV at 0.85 0.216 (short) |
| xdut.xo2.xm3 | +132 mV at 0.85 -0.216 | +394 mV at 0.85 -0.216 | +13 mV at 0.85 -0.216 (short) | +509 mV at 0.85 -0.216 |
| xdut.xo2.xm4 | +117 mV at 0.60 -0.216 | -20 mV at 0.60 -0.216 (short) | +75 mV at 0.60 -0.216 | +27 mV at 0.60 -0.216 (short) |
| xdut.xo2.xm9 | +94 mV at 0.85 -0.216 | +58 mV at 0.85 -0.216 | +118 mV at 0.85 -0.216 | +36 mV at 0.85 -0.216 (short) |
| xdut.xo2.xm10 | +59 mV at 0.85 -0.216 | +18 mV at 0.85 -0.216 (short) | +71 mV at 0.85 -0.216 | +7 mV at 0.85 -0.216 (short) |
| xdut.xo2.xm5 | +398 mV at 0.85 0.216 | -248 mV at 0.85 0.216 (short) | +448 mV at 0.85 0.216 | -297 mV at 0.85 0.216 (short) |
| xdut.xo2.xm6 | +98 mV at 0.85 0.216 | -127 mV at 0.85 0.216 (short) | +92 mV at 0.85 0.216 | -129 mV at 0.85 0.216 (short) |
| xdut.xo2.xm7 | -102 mV at 0.85 -0.216 (short) | -168 mV at 0.85 -0.216 (short) | -109 mV at 0.85 -0.216 (short) | -181 mV at 0.85 -0.216 (short) |
| xdut.xo2.xm8 | -104 mV at 0.85 -0.216 (short) | -133 mV at 0.85 -0.216 (short) | -114 mV at 0.85 -0.216 (short) | -131 mV at 0.85 -0.216 (short) |
| xdut.xmv | +331 mV at 0.85 -0.216 | +463 mV at 0.85 -0.216 | +205 mV at 0.85 -0.216 | +593 mV at 0.85 -0.216 |
| xdut.xmnb | +529 mV at 0.60 -0.216 | +385 mV at 0.60 -0.216 | +492 mV at 0.60 -0.216 | +431 mV at 0.60 -0.216 |
| xdut.xmncb | +569 mV at 0.85 -0.216 | +739 mV at 0.85 -0.216 | +491 mV at 0.85 -0.216 | +814 mV at 0.85 -0.216 |
| xdut.xmpv | +645 mV at 0.60 -0.216 | +178 mV at 0.60 -0.216 | +726 mV at 0.60 -0.216 | +99 mV at 0.60 -0.216 |
| xdut.xmpo | +552 mV at 0.85 -0.216 | +406 mV at 0.85 -0.216 | +570 mV at 0.85 -0.216 | +385 mV at 0.85 -0.216 |
| xdut.xmpcb | +515 mV at 0.60 -0.216 | +9 mV at 0.60 -0.216 (short) | +589 mV at 0.60 -0.216 | -61 mV at 0.60 -0.216 (short) |

47 entries are short of the 50 mV budget.
