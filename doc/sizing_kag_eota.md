# kag_eota sizing report

Written by sizing/kag_eota.tcl from the corner tables and ngspice runs of netlist/kag_eota.spice.

## 1. Window

The arctan law for a typical span of 80 degrees gives the targets below; the prediction is at tt, 27 C, 1.6 V.

| quantity | target | predicted |
|---|---|---|
| R at VC_hi = 0.90 V (r_lo) | 1484.3 ohm | 786.5 ohm |
| R at VC_lo = 0.60 V (r_hi) | 6826.2 ohm | 5716.9 ohm |
| Rconv | | 3347.9 ohm |
| degeneration RD | | 1938.6 ohm |
| XR, VCN1, VCN2 | | 1.034, 1.435, 1.317 V |

kag_eota sets XR from its own divider (1.034 V at tt); it must not be tied to kag_bias's XR.

## 2. Tuning curve

Each point is predicted from the V-to-I, the tail mirror and the degenerated input pairs.

| VC (V) | reference (uA) | tail device (uA) | gm input (uS) | Gm (uS) | R (ohm) | IDD (uA) |
|---|---|---|---|---|---|---|
| 0.600 | 2.99 | 6.33 | 130.8 | 114.3 | 5716.9 | 205.1 |
| 0.630 | 3.99 | 8.41 | 166.1 | 140.3 | 3793.6 | 230.1 |
| 0.660 | 5.11 | 10.75 | 202.5 | 165.4 | 2728.6 | 258.0 |
| 0.690 | 6.34 | 13.30 | 239.0 | 189.0 | 2089.8 | 288.5 |
| 0.720 | 7.66 | 16.03 | 275.2 | 210.9 | 1678.2 | 321.1 |
| 0.750 | 9.06 | 18.91 | 310.4 | 231.1 | 1398.6 | 355.6 |
| 0.780 | 10.53 | 21.91 | 344.5 | 249.4 | 1200.2 | 391.6 |
| 0.810 | 12.06 | 25.02 | 377.3 | 266.2 | 1053.5 | 428.9 |
| 0.840 | 13.64 | 28.22 | 408.8 | 281.5 | 942.1 | 467.3 |
| 0.870 | 15.28 | 31.49 | 438.9 | 295.4 | 855.5 | 506.5 |
| 0.900 | 16.96 | 34.82 | 467.6 | 308.1 | 786.5 | 546.5 |

## 3. Range over the 45 points

R at both window ends from the corner tables, with the passives paired to the transistors, and the phase range of the arctan law with the MIM's capacitance at that corner (1 pF nominal). The angle of Z is left out. The bar is 60 degrees.

| process | temp (C) | VDD (V) | passives | R(VC_lo) (ohm) | R(VC_hi) (ohm) | range (deg) | margin (deg) | IDD at VC_hi (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.52 | nom | 9641 | 681 | 119.3 | +59.3 | 528 |
| tt | -40 | 1.6 | nom | 9234 | 665 | 118.4 | +58.4 | 543 |
| tt | -40 | 1.68 | nom | 8855 | 655 | 117.2 | +57.2 | 555 |
| tt | 27 | 1.52 | nom | 5892 | 800 | 95.0 | +35.0 | 534 |
| tt | 27 | 1.6 | nom | 5717 | 786 | 94.0 | +34.0 | 546 |
| tt | 27 | 1.68 | nom | 5555 | 776 | 93.0 | +33.0 | 558 |
| tt | 125 | 1.52 | nom | 4632 | 981 | 76.8 | +16.8 | 525 |
| tt | 125 | 1.6 | nom | 4525 | 963 | 76.1 | +16.1 | 538 |
| tt | 125 | 1.68 | nom | 4430 | 947 | 75.5 | +15.5 | 552 |
| ss | -40 | 1.52 | high | 16606 | 769 | 130.2 | +70.2 | 452 |
| ss | -40 | 1.6 | high | 15780 | 750 | 130.0 | +70.0 | 466 |
| ss | -40 | 1.68 | high | 15016 | 738 | 129.4 | +69.4 | 476 |
| ss | 27 | 1.52 | high | 8487 | 896 | 108.0 | +48.0 | 460 |
| ss | 27 | 1.6 | high | 8199 | 875 | 107.6 | +47.6 | 473 |
| ss | 27 | 1.68 | high | 7931 | 863 | 106.8 | +46.8 | 483 |
| ss | 125 | 1.52 | high | 5963 | 1079 | 87.5 | +27.5 | 459 |
| ss | 125 | 1.6 | high | 5813 | 1060 | 87.0 | +27.0 | 470 |
| ss | 125 | 1.68 | high | 5678 | 1043 | 86.6 | +26.6 | 481 |
| ff | -40 | 1.52 | low | 6137 | 604 | 100.1 | +40.1 | 628 |
| ff | -40 | 1.6 | low | 5915 | 592 | 98.6 | +38.6 | 644 |
| ff | -40 | 1.68 | low | 5709 | 584 | 97.0 | +37.0 | 657 |
| ff | 27 | 1.52 | low | 4329 | 722 | 77.8 | +17.8 | 627 |
| ff | 27 | 1.6 | low | 4215 | 711 | 76.6 | +16.6 | 641 |
| ff | 27 | 1.68 | low | 4110 | 702 | 75.4 | +15.4 | 655 |
| ff | 125 | 1.52 | low | 3717 | 898 | 63.8 | +3.8 | 610 |
| ff | 125 | 1.6 | low | 3639 | 881 | 63.0 | +3.0 | 626 |
| ff | 125 | 1.68 | low | 3569 | 865 | 62.4 | +2.4 | 642 |
| sf | -40 | 1.52 | high | 5099 | 637 | 96.5 | +36.5 | 528 |
| sf | -40 | 1.6 | high | 4923 | 627 | 95.2 | +35.2 | 539 |
| sf | -40 | 1.68 | high | 4760 | 619 | 93.9 | +33.9 | 550 |
| sf | 27 | 1.52 | high | 3788 | 751 | 76.7 | +16.7 | 529 |
| sf | 27 | 1.6 | high | 3692 | 739 | 75.8 | +15.8 | 542 |
| sf | 27 | 1.68 | high | 3604 | 730 | 74.8 | +14.8 | 553 |
| sf | 125 | 1.52 | high | 3357 | 915 | 63.9 | +3.9 | 521 |
| sf | 125 | 1.6 | high | 3291 | 899 | 63.4 | +3.4 | 534 |
| sf | 125 | 1.68 | high | 3230 | 884 | 62.8 | +2.8 | 547 |
| fs | -40 | 1.52 | low | 22890 | 746 | 138.7 | +78.7 | 534 |
| fs | -40 | 1.6 | low | 21701 | 727 | 138.3 | +78.3 | 551 |
| fs | -40 | 1.68 | low | 20603 | 712 | 137.8 | +77.8 | 565 |
| fs | 27 | 1.52 | low | 10671 | 887 | 115.0 | +55.0 | 537 |
| fs | 27 | 1.6 | low | 10289 | 858 | 114.6 | +54.6 | 557 |
| fs | 27 | 1.68 | low | 9932 | 846 | 113.7 | +53.7 | 570 |
| fs | 125 | 1.52 | low | 7043 | 1083 | 92.3 | +32.3 | 534 |
| fs | 125 | 1.6 | low | 6856 | 1057 | 91.8 | +31.8 | 549 |
| fs | 125 | 1.68 | low | 6688 | 1038 | 91.2 | +31.2 | 563 |

The least range is 62.4 degrees at ff, 125 C, 1.68 V.

## 4. Current

The EOTA's predicted supply current at VC_hi is greatest at ff, -40 C, 1.68 V: 657 uA. The kag_ddcc and kag_bias shares are not built; the plan's estimates (DDCC2 0.75 mA, DDCC1 0.4 mA) are used for the sum until they are.

| block | current (mA) |
|---|---|
| kag_eota, predicted | 0.657 |
| kag_ddcc as DDCC2, estimate | 0.750 |
| kag_ddcc as DDCC1, estimate | 0.400 |
| kag_bias | not built |
| sum | 1.807 against 1.8 |

## 5. Leakage in power-down

Off current of every switch at ff, 125 C, with the full 1.68 V across it, from the tables at VGS = 0. The cell's whole power-down current from ngspice is given below it; the budget for the tile is 20 uA.

| switch | device | W (um) | L (um) | off current (nA) |
|---|---|---|---|---|
| XO1.M11 | nfet_01v8_lvt | 16 | 0.15 | 38.464 |
| XO2.M11 | nfet_01v8_lvt | 16 | 0.15 | 38.464 |
| XO3.M11 | nfet_01v8_lvt | 16 | 0.15 | 38.464 |
| XO4.M11 | nfet_01v8_lvt | 16 | 0.15 | 38.464 |
| XO5.M11 | nfet_01v8_lvt | 16 | 0.15 | 38.464 |
| MRS | nfet_01v8_lvt | 20 | 0.15 | 24.319 |
| MBS | nfet_01v8_lvt | 2 | 0.15 | 9.791 |
| MVS | nfet_01v8_lvt | 4 | 0.15 | 9.616 |
| MNBS | nfet_01v8_lvt | 4 | 0.15 | 9.616 |
| MNCS | nfet_01v8_lvt | 2 | 0.15 | 9.791 |
| MIP | pfet_01v8_lvt | 1 | 0.35 | 865.457 |
| sum | | | | 1120.909 |

The simulated power-down current of the cell, supply, PD and VC together, is 1283.080 nA.

## 6. Crossing predictions

The tool's R along VC at the two headroom crossings, written to build/sizing/kag_eota.predicted.*.tsv for checks/predict_eota.sh.

| VC (V) | ss, -40, 1.52, nom | ff, 125, 1.52, nom |
|---|---|---|
| 0.600 | 17724 | 3585 |
| 0.630 | 8444 | 2779 |
| 0.660 | 4750 | 2243 |
| 0.690 | 3042 | 1871 |
| 0.720 | 2150 | 1603 |
| 0.750 | 1635 | 1403 |
| 0.780 | 1313 | 1251 |
| 0.810 | 1098 | 1132 |
| 0.840 | 947 | 1037 |
| 0.870 | 837 | 960 |
| 0.900 | 755 | 897 |

## 7. Headroom at the crossings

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

## 8. Headroom budget from the tables

This section comes from the run of sizing/kag_eota.tcl (make sizing) on 2026-12-23 15:13 UTC. The margin of each device is VDS - VDSAT - 50 mV, with every level read from the corner tables at the device's own current, finger width and VSB. The currents come from the bias model of sections 2 and 3. Under a swing the pair's current divides as the tables and RD set it, with S1 - S2 equal to RD times the current in RD. X sits at X0 = XR and at X0 +- 216 mV. Y is the open level of RA and RB moved by OTA1's output current through Rconv, and spans 0.753 to 1.275 V over the 45 points. VC takes both ends of the window, and the passives are paired to the transistors as in section 3.

M8 shares M7's gate, so the current of M8 and M6 is read at M7's VSG and M8's own VSD instead of being copied from M1, because M7 runs near or in triode. The cascodes and M7 are read at their own VDS, the pair at VDS 0.3 V as in the bias model. MPV and MNB keep the bias model's readings. MPV, MNB and MPCB are diodes, so their VDS is their VGS. Switch drops come from each switch's current at the tables' first VDS line.

### 8.1 Least margin over the 45 points

The least margin of each device and the point where it occurs are listed below.

| device | margin (mV) | VDS (V) | VDSAT (V) | point |
|---|---|---|---|---|
| xdut.xmpv | +48 | 0.334 | 0.236 | fs, 125 C, 1.52 V, low, VC 0.600 |
| xdut.xmnb | +324 | 0.544 | 0.170 | sf, 125 C, 1.52 V, high, VC 0.600 |
| xdut.xmpcb | -100 | 0.288 | 0.338 | fs, 125 C, 1.52 V, low, VC 0.600 |
| xdut.xmv | +87 | 0.315 | 0.179 | sf, -40 C, 1.52 V, high, VC 0.900 |
| xdut.xmpo | +248 | 0.754 | 0.456 | fs, 125 C, 1.52 V, low, VC 0.900 |
| xdut.xmncb | +407 | 0.623 | 0.166 | sf, -40 C, 1.52 V, high, VC 0.900 |
| xdut.xo1.xm1 | -117 | 0.143 | 0.211 | sf, 125 C, 1.52 V, high, VC 0.900, X0 +216 mV |
| xdut.xo1.xm2 | +46 | 0.305 | 0.209 | sf, 125 C, 1.52 V, high, VC 0.900, X0 -216 mV |
| xdut.xo1.xm3 | -136 | 0.080 | 0.167 | sf, -40 C, 1.52 V, high, VC 0.900, X0 +216 mV |
| xdut.xo1.xm4 | -156 | 0.145 | 0.251 | sf, 125 C, 1.68 V, high, VC 0.900, X0 -216 mV |
| xdut.xo1.xm5 | -457 | 0.016 | 0.423 | fs, 125 C, 1.68 V, low, VC 0.900, X0 -216 mV |
| xdut.xo1.xm6 | -177 | 0.218 | 0.346 | ff, 125 C, 1.52 V, low, VC 0.900, X0 +216 mV |
| xdut.xo1.xm7 | -295 | 0.165 | 0.410 | fs, 125 C, 1.68 V, low, VC 0.900, X0 +216 mV |
| xdut.xo1.xm8 | -300 | 0.155 | 0.406 | fs, 125 C, 1.52 V, low, VC 0.900, X0 +216 mV |
| xdut.xo1.xm9 | -133 | 0.196 | 0.279 | fs, 125 C, 1.52 V, low, VC 0.900, X0 -216 mV |
| xdut.xo1.xm10 | -88 | 0.241 | 0.279 | fs, 125 C, 1.52 V, low, VC 0.900, X0 -216 mV |
| xdut.xo2.xm1 | -17 | 0.241 | 0.208 | sf, 125 C, 1.52 V, high, VC 0.900, X0 -216 mV |
| xdut.xo2.xm2 | -162 | 0.093 | 0.205 | sf, 125 C, 1.52 V, high, VC 0.900, X0 +216 mV |
| xdut.xo2.xm3 | -50 | 0.141 | 0.141 | sf, -40 C, 1.52 V, high, VC 0.900, X0 -216 mV |
| xdut.xo2.xm4 | -85 | 0.064 | 0.099 | sf, 125 C, 1.68 V, high, VC 0.600, X0 -216 mV |
| xdut.xo2.xm5 | -426 | 0.027 | 0.404 | fs, 125 C, 1.68 V, low, VC 0.900, X0 +216 mV |
| xdut.xo2.xm6 | -240 | 0.093 | 0.283 | fs, 125 C, 1.52 V, low, VC 0.900, X0 +216 mV |
| xdut.xo2.xm7 | -263 | 0.166 | 0.379 | fs, 125 C, 1.68 V, low, VC 0.900, X0 -216 mV |
| xdut.xo2.xm8 | -214 | 0.210 | 0.373 | fs, 125 C, 1.52 V, low, VC 0.900, X0 -216 mV |
| xdut.xo2.xm9 | -73 | 0.255 | 0.279 | fs, 125 C, 1.52 V, low, VC 0.900, X0 -216 mV |
| xdut.xo2.xm10 | -104 | 0.225 | 0.279 | fs, 125 C, 1.52 V, low, VC 0.900, X0 -216 mV |

20 of 26 devices are short of the budget at one point or more. The least margin is -457 mV, at xdut.xo1.xm5 at fs, 125 C, 1.68 V, low, VC 0.900, X0 -216 mV.

Some reads fall outside the tables' grid and are taken as follows.

| device | read |
|---|---|
| M5 | VDS below 50 mV, linear from the tables' first VDS line |
| M3 | VSB above 0.6 V, extended from the two top VSB lines |
| M4 | VSB above 0.6 V, extended from the two top VSB lines |
| M7 | VDS below 50 mV, linear from the tables' first VDS line; current below the tables' at VGS = 0, read at VGS = 0 |
| M8 | VDS below 50 mV, linear from the tables' first VDS line |
| M1 | VSB above 0.6 V, extended from the two top VSB lines |
| M2 | VSB above 0.6 V, extended from the two top VSB lines |

### 8.2 Table budget against ngspice at the crossings

The budget is run again at the four crossings with nominal passives, as the ngspice runs of section 7 have them. Each cell gives the least margin in mV and where it falls (VC, then X about X0 in mV). The ngspice figure is the margin of section 7 less the 50 mV budget. A mark (*) flags a device where the two differ by more than 30 mV.

| device | ss -40 1.52 table | ss -40 1.52 ngspice | ff 125 1.52 table | ff 125 1.52 ngspice | sf -40 1.52 table | sf -40 1.52 ngspice | fs 125 1.52 table | fs 125 1.52 ngspice |
|---|---|---|---|---|---|---|---|---|
| xdut.xmpv | +596 (0.60) | +595 (0.60 -216) | +127 (0.60) | +127 (0.60 -216) | +678 (0.60) | +675 (0.60 -216) | +47 (0.60) | +49 (0.60 -216) |
| xdut.xmnb | +477 (0.60) | +479 (0.60 -216) | +334 (0.60) | +335 (0.60 -216) | +441 (0.60) | +442 (0.60 -216) | +378 (0.60) | +381 (0.60 -216) |
| xdut.xmpcb | +458 (0.60) | +464 (0.60 -216) | -39 (0.60) | -42 (0.60 -216) | +536 (0.60) | +538 (0.60 -216) | -100 (0.60) | -112 (0.60 -216) |
| xdut.xmv | +202 (0.90) | +210 (0.90 -216) | +325 (0.90) | +339 (0.90 -216) | +76 (0.90) | +86 (0.90 -216) | +456 (0.90) | +465 (0.90 -216) |
| xdut.xmpo | +447 (0.90) | +455 (0.90 -216) | +293 (0.90) | +305 (0.90 -216) | +466 (0.90) | +477 (0.90 -216) | +274 (0.90) | +281 (0.90 -216) |
| xdut.xmncb | +466 (0.90) | +474 (0.90 -216) | +631 (0.90) | +641 (0.90 -216) | +389 (0.90) | +401 (0.90 -216) | +706 (0.90) | +712 (0.90 -216) |
| xdut.xo1.xm1 | -38 (0.90 +216) | -36 (0.90 +216) | -109 (0.90 +216) | -102 (0.90 +216) | -92 (0.90 +216) | -80 (0.90 +216) | -97 (0.90 +216) | -94 (0.90 +216) |
| xdut.xo1.xm2 | +162 (0.90 -216) | +163 (0.90 -216) | +62 (0.90 -216) | +67 (0.90 -216) | +145 (0.90 -216) | +152 (0.90 -216) | +85 (0.90 -216) | +86 (0.90 -216) |
| xdut.xo1.xm3 | -39 (0.90 +216) | -53 (0.90 +216) | +192 (0.90 +216) | +206 (0.90 +216) | -144 (0.90 +216) | -144 (0.90 +216) | +296 (0.90 +216) | +305 (0.90 +216) |
| xdut.xo1.xm4 | +59 (0.60 +216) | +57 (0.60 +216) | -85 (0.90 -216) | -90 (0.90 -216) | -16 (0.90 -216) | -10 (0.90 -216) | -5 (0.90 -216) | -12 (0.90 -216) |
| xdut.xo1.xm5 | -18 (0.60 -216) | +9 (0.60 -216) | -395 (0.90 -216) | -372 (0.90 -216) | +65 (0.60 -216) | +94 (0.60 -216) | -445 (0.90 -216) | -426 (0.90 -216) |
| xdut.xo1.xm6 | +100 (0.90 +216) | +127 (0.90 +216) | -179 (0.90 +216) | -143 (0.90 +216) * | +75 (0.90 +216) | +112 (0.90 +216) * | -177 (0.90 +216) | -141 (0.90 +216) * |
| xdut.xo1.xm7 | -174 (0.90 +216) | -183 (0.90 +216) | -267 (0.90 +216) | -245 (0.90 +216) | -171 (0.90 +216) | -173 (0.90 +216) | -289 (0.90 +216) | -270 (0.90 +216) |
| xdut.xo1.xm8 | -192 (0.90 +216) | -200 (0.90 +216) | -285 (0.90 +216) | -252 (0.90 +216) * | -196 (0.90 +216) | -194 (0.90 +216) | -296 (0.90 +216) | -268 (0.90 +216) |
| xdut.xo1.xm9 | -60 (0.90 -216) | -35 (0.90 -216) | -96 (0.90 -216) | -75 (0.90 -216) | -35 (0.90 -216) | -14 (0.90 -216) | -122 (0.90 -216) | -96 (0.90 -216) |
| xdut.xo1.xm10 | -8 (0.90 -216) | +13 (0.90 -216) | -41 (0.90 -216) | -23 (0.90 -216) | +26 (0.90 -216) | +43 (0.90 -216) | -73 (0.90 -216) | -51 (0.90 -216) |
| xdut.xo2.xm1 | +65 (0.90 -216) | +67 (0.90 -216) | -9 (0.90 -216) | -3 (0.90 -216) | +39 (0.90 -216) | +49 (0.90 -216) | +7 (0.90 -216) | +9 (0.90 -216) |
| xdut.xo2.xm2 | -51 (0.90 +216) | -37 (0.90 +216) | -166 (0.90 +216) | -137 (0.90 +216) | -81 (0.90 +216) | -53 (0.90 +216) | -146 (0.90 +216) | -124 (0.90 +216) |
| xdut.xo2.xm3 | +66 (0.90 -216) | +64 (0.90 -216) | +312 (0.90 -216) | +328 (0.90 -216) | -56 (0.90 -216) | -53 (0.90 -216) | +428 (0.90 -216) | +442 (0.90 -216) |
| xdut.xo2.xm4 | +69 (0.60 -216) | +67 (0.60 -216) | -63 (0.60 -216) | -69 (0.60 -216) | +28 (0.60 -216) | +26 (0.60 -216) | -17 (0.60 -216) | -23 (0.60 -216) |
| xdut.xo2.xm5 | +283 (0.90 +216) | +336 (0.90 +216) * | -367 (0.90 +216) | -304 (0.90 +216) * | +330 (0.90 +216) | +393 (0.90 +216) * | -418 (0.90 +216) | -356 (0.90 +216) * |
| xdut.xo2.xm6 | +7 (0.90 +216) | +28 (0.90 +216) | -225 (0.90 +216) | -200 (0.90 +216) | +1 (0.90 +216) | +25 (0.90 +216) | -229 (0.90 +216) | -205 (0.90 +216) |
| xdut.xo2.xm7 | -165 (0.90 -216) | -160 (0.90 -216) | -247 (0.90 -216) | -222 (0.90 -216) | -171 (0.90 -216) | -166 (0.90 -216) | -263 (0.90 -216) | -235 (0.90 -216) |
| xdut.xo2.xm8 | -168 (0.90 -216) | -163 (0.90 -216) | -217 (0.90 -216) | -187 (0.90 -216) | -178 (0.90 -216) | -172 (0.90 -216) | -217 (0.90 -216) | -185 (0.90 -216) * |
| xdut.xo2.xm9 | -5 (0.90 -216) | +13 (0.90 -216) | -34 (0.90 -216) | -21 (0.90 -216) | +26 (0.90 -216) | +41 (0.90 -216) | -61 (0.90 -216) | -45 (0.90 -216) |
| xdut.xo2.xm10 | -53 (0.90 -216) | -30 (0.90 -216) | -80 (0.90 -216) | -65 (0.90 -216) | -35 (0.90 -216) | -15 (0.90 -216) | -96 (0.90 -216) | -79 (0.90 -216) |

9 of 104 pairs differ by more than 30 mV: xdut.xo1.xm6 at ff 125 1.52, xdut.xo1.xm6 at sf -40 1.52, xdut.xo1.xm6 at fs 125 1.52, xdut.xo1.xm8 at ff 125 1.52, xdut.xo2.xm5 at ss -40 1.52, xdut.xo2.xm5 at ff 125 1.52, xdut.xo2.xm5 at sf -40 1.52, xdut.xo2.xm5 at fs 125 1.52, xdut.xo2.xm8 at fs 125 1.52.
