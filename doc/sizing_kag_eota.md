# kag_eota sizing report

Written by sizing/kag_eota.tcl from the tt, 27 C tables and ngspice runs of netlist/kag_eota.spice.

## 1. Window

The arctan law for a typical span of 80 degrees gives the targets below; the prediction is at tt, 27 C, 1.6 V.

| quantity | target | predicted |
|---|---|---|
| R at VC_hi = 0.85 V (r_lo) | 1484.3 ohm | 921.7 ohm |
| R at VC_lo = 0.60 V (r_hi) | 6826.2 ohm | 5557.9 ohm |
| Rconv | | 3347.9 ohm |
| degeneration RD | | 1938.6 ohm |
| XR, VCN1, VCN2 | | 1.034, 1.435, 1.317 V |

## 2. Tuning curve

Each point is predicted from the V-to-I, the tail mirror and the degenerated input pairs.

| VC (V) | reference (uA) | tail device (uA) | gm input (uS) | Gm (uS) | R (ohm) | IDD (uA) |
|---|---|---|---|---|---|---|
| 0.600 | 3.33 | 6.35 | 132.8 | 115.9 | 5557.9 | 206.0 |
| 0.625 | 4.20 | 8.03 | 161.8 | 137.3 | 3961.4 | 226.2 |
| 0.650 | 5.17 | 9.88 | 191.7 | 158.1 | 2986.3 | 248.5 |
| 0.675 | 6.21 | 11.87 | 221.9 | 178.0 | 2356.5 | 272.5 |
| 0.700 | 7.31 | 13.98 | 251.9 | 196.7 | 1929.3 | 297.9 |
| 0.725 | 8.48 | 16.20 | 281.5 | 214.3 | 1626.1 | 324.7 |
| 0.750 | 9.69 | 18.51 | 310.3 | 230.5 | 1405.3 | 352.5 |
| 0.775 | 10.95 | 20.91 | 338.5 | 245.6 | 1238.0 | 381.5 |
| 0.800 | 12.25 | 23.38 | 366.1 | 259.8 | 1106.7 | 411.1 |
| 0.825 | 13.58 | 25.90 | 392.7 | 272.8 | 1003.5 | 441.6 |
| 0.850 | 14.95 | 28.47 | 417.9 | 284.6 | 921.7 | 472.6 |

## 3. Headroom at the crossings

The least VDS - VDSAT of each saturated device over VC_lo and VC_hi and X at X0 and X0 +- 0.216 V, from ngspice .op of the schematic netlist (switches are left out). The budget is 50 mV.

| device | ss -40 1.52 | ff 125 1.52 | sf -40 1.52 | fs 125 1.52 |
|---|---|---|---|---|
| xdut.xo1.xm1 | +24 mV at 0.85 0.216 (short) | -44 mV at 0.85 0.216 (short) | -20 mV at 0.85 0.216 (short) | -36 mV at 0.85 0.216 (short) |
| xdut.xo1.xm2 | +220 mV at 0.85 -0.216 | +126 mV at 0.85 -0.216 | +210 mV at 0.85 -0.216 | +144 mV at 0.85 -0.216 |
| xdut.xo1.xm3 | +9 mV at 0.85 0.216 (short) | +268 mV at 0.85 0.216 | -88 mV at 0.85 0.216 (short) | +369 mV at 0.85 0.216 |
| xdut.xo1.xm4 | +107 mV at 0.60 0.216 | -31 mV at 0.85 -0.216 (short) | +60 mV at 0.85 -0.216 | +48 mV at 0.85 -0.216 (short) |
| xdut.xo1.xm9 | +50 mV at 0.85 -0.216 | +5 mV at 0.85 -0.216 (short) | +67 mV at 0.85 -0.216 | -14 mV at 0.85 -0.216 (short) |
| xdut.xo1.xm10 | +91 mV at 0.85 -0.216 | +53 mV at 0.85 -0.216 | +118 mV at 0.85 -0.216 | +28 mV at 0.85 -0.216 (short) |
| xdut.xo1.xm5 | +58 mV at 0.60 -0.216 | -314 mV at 0.85 -0.216 (short) | +143 mV at 0.60 -0.216 | -364 mV at 0.85 -0.216 (short) |
| xdut.xo1.xm6 | +219 mV at 0.85 0.216 | -62 mV at 0.85 0.216 (short) | +196 mV at 0.85 0.216 | -55 mV at 0.85 0.216 (short) |
| xdut.xo1.xm7 | -130 mV at 0.85 0.216 (short) | -195 mV at 0.85 0.216 (short) | -124 mV at 0.85 0.216 (short) | -218 mV at 0.85 0.216 (short) |
| xdut.xo1.xm8 | -145 mV at 0.85 0.216 (short) | -198 mV at 0.85 0.216 (short) | -143 mV at 0.85 0.216 (short) | -211 mV at 0.85 0.216 (short) |
| xdut.xo2.xm1 | +126 mV at 0.85 -0.216 | +55 mV at 0.85 -0.216 | +109 mV at 0.85 -0.216 | +67 mV at 0.85 -0.216 |
| xdut.xo2.xm2 | +39 mV at 0.85 0.216 (short) | -74 mV at 0.85 0.216 (short) | +16 mV at 0.85 0.216 (short) | -59 mV at 0.85 0.216 (short) |
| xdut.xo2.xm3 | +131 mV at 0.85 -0.216 | +392 mV at 0.85 -0.216 | +11 mV at 0.85 -0.216 (short) | +508 mV at 0.85 -0.216 |
| xdut.xo2.xm4 | +117 mV at 0.60 -0.216 | -19 mV at 0.60 -0.216 (short) | +76 mV at 0.60 -0.216 | +27 mV at 0.60 -0.216 (short) |
| xdut.xo2.xm9 | +93 mV at 0.85 -0.216 | +57 mV at 0.85 -0.216 | +117 mV at 0.85 -0.216 | +36 mV at 0.85 -0.216 (short) |
| xdut.xo2.xm10 | +58 mV at 0.85 -0.216 | +17 mV at 0.85 -0.216 (short) | +71 mV at 0.85 -0.216 | +6 mV at 0.85 -0.216 (short) |
| xdut.xo2.xm5 | +399 mV at 0.85 0.216 | -247 mV at 0.85 0.216 (short) | +449 mV at 0.85 0.216 | -297 mV at 0.85 0.216 (short) |
| xdut.xo2.xm6 | +98 mV at 0.85 0.216 | -127 mV at 0.85 0.216 (short) | +92 mV at 0.85 0.216 | -129 mV at 0.85 0.216 (short) |
| xdut.xo2.xm7 | -104 mV at 0.85 -0.216 (short) | -169 mV at 0.85 -0.216 (short) | -111 mV at 0.85 -0.216 (short) | -181 mV at 0.85 -0.216 (short) |
| xdut.xo2.xm8 | -106 mV at 0.85 -0.216 (short) | -134 mV at 0.85 -0.216 (short) | -116 mV at 0.85 -0.216 (short) | -133 mV at 0.85 -0.216 (short) |
| xdut.xmv | +330 mV at 0.85 -0.216 | +462 mV at 0.85 -0.216 | +204 mV at 0.85 -0.216 | +592 mV at 0.85 -0.216 |
| xdut.xmnb | +529 mV at 0.60 -0.216 | +385 mV at 0.60 -0.216 | +492 mV at 0.60 -0.216 | +431 mV at 0.60 -0.216 |
| xdut.xmncb | +568 mV at 0.85 -0.216 | +737 mV at 0.85 -0.216 | +490 mV at 0.85 -0.216 | +813 mV at 0.85 -0.216 |
| xdut.xmpv | +645 mV at 0.60 -0.216 | +177 mV at 0.60 -0.216 | +725 mV at 0.60 -0.216 | +99 mV at 0.60 -0.216 |
| xdut.xmpo | +551 mV at 0.85 -0.216 | +404 mV at 0.85 -0.216 | +568 mV at 0.85 -0.216 | +384 mV at 0.85 -0.216 |
| xdut.xmpcb | +514 mV at 0.60 -0.216 | +8 mV at 0.60 -0.216 (short) | +588 mV at 0.60 -0.216 | -62 mV at 0.60 -0.216 (short) |

47 entries are short of the 50 mV budget.
