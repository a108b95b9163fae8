# kag_eota sizing report

Written by sizing/kag_eota.tcl from the tt, 27 C tables and ngspice runs of netlist/kag_eota.spice.

## 1. Window

The arctan law for a typical span of 80 degrees gives the targets below; the prediction is at tt, 27 C, 1.6 V.

| quantity | target | predicted |
|---|---|---|
| R at VC_hi = 0.90 V (r_lo) | 1484.3 ohm | 795.5 ohm |
| R at VC_lo = 0.60 V (r_hi) | 6826.2 ohm | 5557.9 ohm |
| Rconv | | 3347.9 ohm |
| degeneration RD | | 1938.6 ohm |
| XR, VCN1, VCN2 | | 1.034, 1.435, 1.317 V |

## 2. Tuning curve

Each point is predicted from the V-to-I, the tail mirror and the degenerated input pairs.

| VC (V) | reference (uA) | tail device (uA) | gm input (uS) | Gm (uS) | R (ohm) | IDD (uA) |
|---|---|---|---|---|---|---|
| 0.600 | 3.33 | 6.35 | 132.8 | 115.9 | 5557.9 | 206.0 |
| 0.630 | 4.39 | 8.39 | 167.7 | 141.5 | 3728.5 | 230.6 |
| 0.660 | 5.58 | 10.65 | 203.7 | 166.1 | 2705.2 | 257.9 |
| 0.690 | 6.86 | 13.12 | 239.9 | 189.4 | 2081.5 | 287.6 |
| 0.720 | 8.24 | 15.75 | 275.6 | 210.9 | 1679.4 | 319.3 |
| 0.750 | 9.69 | 18.51 | 310.3 | 230.5 | 1405.3 | 352.5 |
| 0.780 | 11.20 | 21.40 | 344.1 | 248.5 | 1209.0 | 387.3 |
| 0.810 | 12.78 | 24.38 | 376.6 | 264.9 | 1063.8 | 423.2 |
| 0.840 | 14.40 | 27.44 | 408.1 | 280.1 | 951.7 | 460.2 |
| 0.870 | 16.07 | 30.57 | 438.1 | 293.9 | 864.8 | 497.9 |
| 0.900 | 17.78 | 33.76 | 466.7 | 306.4 | 795.5 | 536.4 |

## 3. Headroom at the crossings

The least VDS - VDSAT of each saturated device over VC_lo and VC_hi and X at X0 and X0 +- 0.216 V, from ngspice .op of the schematic netlist (switches are left out). The budget is 50 mV.

| device | ss -40 1.52 | ff 125 1.52 | sf -40 1.52 | fs 125 1.52 |
|---|---|---|---|---|
| xdut.xo1.xm1 | +14 mV at 0.90 0.216 (short) | -52 mV at 0.90 0.216 (short) | -30 mV at 0.90 0.216 (short) | -44 mV at 0.90 0.216 (short) |
| xdut.xo1.xm2 | +213 mV at 0.90 -0.216 | +117 mV at 0.90 -0.216 | +202 mV at 0.90 -0.216 | +136 mV at 0.90 -0.216 |
| xdut.xo1.xm3 | -3 mV at 0.90 0.216 (short) | +256 mV at 0.90 0.216 | -94 mV at 0.90 0.216 (short) | +355 mV at 0.90 0.216 |
| xdut.xo1.xm4 | +107 mV at 0.60 0.216 | -40 mV at 0.90 -0.216 (short) | +40 mV at 0.90 -0.216 (short) | +38 mV at 0.90 -0.216 (short) |
| xdut.xo1.xm9 | +15 mV at 0.90 -0.216 (short) | -25 mV at 0.90 -0.216 (short) | +36 mV at 0.90 -0.216 (short) | -46 mV at 0.90 -0.216 (short) |
| xdut.xo1.xm10 | +63 mV at 0.90 -0.216 | +27 mV at 0.90 -0.216 (short) | +93 mV at 0.90 -0.216 | -1 mV at 0.90 -0.216 (short) |
| xdut.xo1.xm5 | +59 mV at 0.60 -0.216 | -322 mV at 0.90 -0.216 (short) | +144 mV at 0.60 -0.216 | -376 mV at 0.90 -0.216 (short) |
| xdut.xo1.xm6 | +177 mV at 0.90 0.216 | -93 mV at 0.90 0.216 (short) | +162 mV at 0.90 0.216 | -91 mV at 0.90 0.216 (short) |
| xdut.xo1.xm7 | -133 mV at 0.90 0.216 (short) | -195 mV at 0.90 0.216 (short) | -123 mV at 0.90 0.216 (short) | -220 mV at 0.90 0.216 (short) |
| xdut.xo1.xm8 | -150 mV at 0.90 0.216 (short) | -202 mV at 0.90 0.216 (short) | -144 mV at 0.90 0.216 (short) | -218 mV at 0.90 0.216 (short) |
| xdut.xo2.xm1 | +117 mV at 0.90 -0.216 | +47 mV at 0.90 -0.216 (short) | +99 mV at 0.90 -0.216 | +59 mV at 0.90 -0.216 |
| xdut.xo2.xm2 | +13 mV at 0.90 0.216 (short) | -87 mV at 0.90 0.216 (short) | -3 mV at 0.90 0.216 (short) | -74 mV at 0.90 0.216 (short) |
| xdut.xo2.xm3 | +114 mV at 0.90 -0.216 | +378 mV at 0.90 -0.216 | -3 mV at 0.90 -0.216 (short) | +492 mV at 0.90 -0.216 |
| xdut.xo2.xm4 | +117 mV at 0.60 -0.216 | -19 mV at 0.60 -0.216 (short) | +76 mV at 0.60 -0.216 | +27 mV at 0.60 -0.216 (short) |
| xdut.xo2.xm9 | +63 mV at 0.90 -0.216 | +29 mV at 0.90 -0.216 (short) | +91 mV at 0.90 -0.216 | +5 mV at 0.90 -0.216 (short) |
| xdut.xo2.xm10 | +20 mV at 0.90 -0.216 (short) | -15 mV at 0.90 -0.216 (short) | +35 mV at 0.90 -0.216 (short) | -29 mV at 0.90 -0.216 (short) |
| xdut.xo2.xm5 | +386 mV at 0.90 0.216 | -254 mV at 0.90 0.216 (short) | +443 mV at 0.90 0.216 | -306 mV at 0.90 0.216 (short) |
| xdut.xo2.xm6 | +78 mV at 0.90 0.216 | -150 mV at 0.90 0.216 (short) | +75 mV at 0.90 0.216 | -155 mV at 0.90 0.216 (short) |
| xdut.xo2.xm7 | -110 mV at 0.90 -0.216 (short) | -172 mV at 0.90 -0.216 (short) | -116 mV at 0.90 -0.216 (short) | -185 mV at 0.90 -0.216 (short) |
| xdut.xo2.xm8 | -113 mV at 0.90 -0.216 (short) | -137 mV at 0.90 -0.216 (short) | -122 mV at 0.90 -0.216 (short) | -135 mV at 0.90 -0.216 (short) |
| xdut.xmv | +260 mV at 0.90 -0.216 | +389 mV at 0.90 -0.216 | +136 mV at 0.90 -0.216 | +515 mV at 0.90 -0.216 |
| xdut.xmnb | +529 mV at 0.60 -0.216 | +385 mV at 0.60 -0.216 | +492 mV at 0.60 -0.216 | +431 mV at 0.60 -0.216 |
| xdut.xmncb | +524 mV at 0.90 -0.216 | +691 mV at 0.90 -0.216 | +451 mV at 0.90 -0.216 | +762 mV at 0.90 -0.216 |
| xdut.xmpv | +645 mV at 0.60 -0.216 | +177 mV at 0.60 -0.216 | +725 mV at 0.60 -0.216 | +99 mV at 0.60 -0.216 |
| xdut.xmpo | +505 mV at 0.90 -0.216 | +355 mV at 0.90 -0.216 | +527 mV at 0.90 -0.216 | +331 mV at 0.90 -0.216 |
| xdut.xmpcb | +514 mV at 0.60 -0.216 | +8 mV at 0.60 -0.216 (short) | +588 mV at 0.60 -0.216 | -62 mV at 0.60 -0.216 (short) |

55 entries are short of the 50 mV budget.
