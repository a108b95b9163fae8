# kag_eota sizing report

Written by sizing/kag_eota.tcl from the tt, 27 C tables and ngspice runs of netlist/kag_eota.spice.

## 1. Window

The arctan law for a typical span of 80 degrees gives the targets below; the prediction is at tt, 27 C, 1.68 V.

| quantity | target | predicted |
|---|---|---|
| R at VC_hi = 0.90 V (r_lo) | 1484.3 ohm | 784.8 ohm |
| R at VC_lo = 0.60 V (r_hi) | 6826.2 ohm | 5674.2 ohm |
| Rconv | | 3022.3 ohm |
| degeneration RD | | 1741.7 ohm |
| XR, VCN1, VCN2 | | 1.086, 1.507, 1.383 V |

## 2. Tuning curve

Each point is predicted from the V-to-I, the tail mirror and the degenerated input pairs.

| VC (V) | reference (uA) | tail device (uA) | gm input (uS) | Gm (uS) | R (ohm) | IDD (uA) |
|---|---|---|---|---|---|---|
| 0.600 | 3.27 | 6.27 | 131.4 | 114.7 | 5674.2 | 205.1 |
| 0.630 | 4.32 | 8.31 | 166.4 | 140.5 | 3781.7 | 229.6 |
| 0.660 | 5.49 | 10.58 | 202.5 | 165.4 | 2729.3 | 256.9 |
| 0.690 | 6.77 | 13.06 | 238.9 | 188.9 | 2092.1 | 286.7 |
| 0.720 | 8.13 | 15.71 | 274.9 | 210.7 | 1681.5 | 318.6 |
| 0.750 | 9.58 | 18.50 | 310.1 | 230.9 | 1401.1 | 352.2 |
| 0.780 | 11.09 | 21.42 | 344.3 | 249.3 | 1201.6 | 387.4 |
| 0.810 | 12.66 | 24.45 | 377.2 | 266.1 | 1054.4 | 423.8 |
| 0.840 | 14.29 | 27.56 | 409.0 | 281.5 | 942.1 | 461.2 |
| 0.870 | 15.96 | 30.74 | 439.4 | 295.6 | 854.5 | 499.6 |
| 0.900 | 17.67 | 33.98 | 468.3 | 308.5 | 784.8 | 538.6 |

## 3. Range over the 45 points

R at both window ends from the corner tables, with the passives paired to the transistors, and the phase range of the arctan law with the MIM's capacitance at that corner (1 pF nominal). The angle of Z is left out. The bar is 60 degrees.

| process | temp (C) | VDD (V) | passives | R(VC_lo) (ohm) | R(VC_hi) (ohm) | range (deg) | margin (deg) | IDD at VC_hi (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.52 | nom | 9600 | 674 | 119.4 | +59.4 | 518 |
| tt | -40 | 1.6 | nom | 9206 | 660 | 118.4 | +58.4 | 532 |
| tt | -40 | 1.68 | nom | 8842 | 650 | 117.3 | +57.3 | 543 |
| tt | 27 | 1.52 | nom | 5844 | 798 | 94.7 | +34.7 | 527 |
| tt | 27 | 1.6 | nom | 5674 | 785 | 93.7 | +33.7 | 539 |
| tt | 27 | 1.68 | nom | 5519 | 775 | 92.7 | +32.7 | 550 |
| tt | 125 | 1.52 | nom | 4590 | 987 | 76.1 | +16.1 | 522 |
| tt | 125 | 1.6 | nom | 4489 | 970 | 75.4 | +15.4 | 535 |
| tt | 125 | 1.68 | nom | 4398 | 955 | 74.8 | +14.8 | 548 |
| ss | -40 | 1.52 | high | 16537 | 768 | 130.2 | +70.2 | 440 |
| ss | -40 | 1.6 | high | 15750 | 749 | 130.0 | +70.0 | 452 |
| ss | -40 | 1.68 | high | 15017 | 737 | 129.5 | +69.5 | 462 |
| ss | 27 | 1.52 | high | 8431 | 893 | 107.9 | +47.9 | 451 |
| ss | 27 | 1.6 | high | 8153 | 876 | 107.3 | +47.3 | 463 |
| ss | 27 | 1.68 | high | 7898 | 864 | 106.6 | +46.6 | 473 |
| ss | 125 | 1.52 | high | 5918 | 1087 | 86.9 | +26.9 | 453 |
| ss | 125 | 1.6 | high | 5773 | 1068 | 86.4 | +26.4 | 464 |
| ss | 125 | 1.68 | high | 5645 | 1051 | 86.0 | +26.0 | 475 |
| ff | -40 | 1.52 | low | 6090 | 595 | 100.0 | +40.0 | 620 |
| ff | -40 | 1.6 | low | 5875 | 584 | 98.5 | +38.5 | 635 |
| ff | -40 | 1.68 | low | 5676 | 576 | 97.0 | +37.0 | 649 |
| ff | 27 | 1.52 | low | 4281 | 719 | 77.2 | +17.2 | 622 |
| ff | 27 | 1.6 | low | 4172 | 708 | 76.1 | +16.1 | 636 |
| ff | 27 | 1.68 | low | 4071 | 699 | 75.0 | +15.0 | 650 |
| ff | 125 | 1.52 | low | 3682 | 906 | 63.0 | +3.0 | 608 |
| ff | 125 | 1.6 | low | 3608 | 889 | 62.3 | +2.3 | 624 |
| ff | 125 | 1.68 | low | 3540 | 874 | 61.7 | +1.7 | 641 |
| sf | -40 | 1.52 | high | 5089 | 632 | 96.7 | +36.7 | 516 |
| sf | -40 | 1.6 | high | 4917 | 621 | 95.4 | +35.4 | 528 |
| sf | -40 | 1.68 | high | 4758 | 613 | 94.1 | +34.1 | 539 |
| sf | 27 | 1.52 | high | 3768 | 750 | 76.5 | +16.5 | 521 |
| sf | 27 | 1.6 | high | 3674 | 738 | 75.6 | +15.6 | 533 |
| sf | 27 | 1.68 | high | 3589 | 728 | 74.6 | +14.6 | 545 |
| sf | 125 | 1.52 | high | 3338 | 922 | 63.3 | +3.3 | 516 |
| sf | 125 | 1.6 | high | 3274 | 906 | 62.8 | +2.8 | 529 |
| sf | 125 | 1.68 | high | 3215 | 892 | 62.3 | +2.3 | 542 |
| fs | -40 | 1.52 | low | 22604 | 739 | 138.7 | +78.7 | 525 |
| fs | -40 | 1.6 | low | 21481 | 719 | 138.4 | +78.4 | 541 |
| fs | -40 | 1.68 | low | 20437 | 706 | 137.8 | +77.8 | 554 |
| fs | 27 | 1.52 | low | 10509 | 880 | 114.7 | +54.7 | 533 |
| fs | 27 | 1.6 | low | 10147 | 856 | 114.2 | +54.2 | 550 |
| fs | 27 | 1.68 | low | 9810 | 843 | 113.3 | +53.3 | 563 |
| fs | 125 | 1.52 | low | 6928 | 1084 | 91.5 | +31.5 | 533 |
| fs | 125 | 1.6 | low | 6752 | 1063 | 90.9 | +30.9 | 546 |
| fs | 125 | 1.68 | low | 6595 | 1045 | 90.3 | +30.3 | 560 |

The least range is 61.7 degrees at ff, 125 C, 1.68 V.

## 4. Current

The EOTA's predicted supply current at VC_hi is greatest at ff, 27 C, 1.68 V: 650 uA. The kag_ddcc and kag_bias shares are not built; the plan's estimates (DDCC2 0.75 mA, DDCC1 0.4 mA) are used for the sum until they are.

| block | current (mA) |
|---|---|
| kag_eota, predicted | 0.650 |
| kag_ddcc as DDCC2, estimate | 0.750 |
| kag_ddcc as DDCC1, estimate | 0.400 |
| kag_bias | not built |
| sum | 1.800 against 1.8 |

## 5. Crossing predictions

The tool's R along VC at the two headroom crossings, written to build/sizing/kag_eota.predicted.*.tsv for checks/predict_eota.sh.

| VC (V) | ss, -40, 1.52, nom | ff, 125, 1.52, nom |
|---|---|---|
| 0.600 | 17548 | 3563 |
| 0.630 | 8465 | 2771 |
| 0.660 | 4794 | 2244 |
| 0.690 | 3078 | 1876 |
| 0.720 | 2173 | 1611 |
| 0.750 | 1648 | 1412 |
| 0.780 | 1320 | 1260 |
| 0.810 | 1100 | 1141 |
| 0.840 | 946 | 1047 |
| 0.870 | 834 | 969 |
| 0.900 | 750 | 906 |

## 6. Headroom at the crossings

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
