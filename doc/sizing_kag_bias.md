# kag_bias sizing report

Written by `tclsh sizing/kag_bias.tcl --report` on 2026-12-23 with the sizes committed beside it (schematic netlist, tables of `make tables`), and copied here unchanged below this paragraph; `make sizing` writes it again into build/sizing.

## Reference currents at the 45 points, from the tables

The loop is solved from the tables' VGS with the resistors' own corner and temperature (an ngspice run of each resistor). Ratios are to tt, 27 C, 1.6 V.

| corner | temp (C) | VDD (V) | RB (ohm) | I gm (uA) | gm MN1 (uS) | gm / tt | RF (ohm) | I flat (uA) | flat / tt |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.52 | 7614 | 8.00 | 129.9 | 1.044 | 47311 | 10.97 | 1.082 |
| tt | -40 | 1.60 | 7614 | 8.09 | 131.0 | 1.053 | 47311 | 10.97 | 1.082 |
| tt | -40 | 1.68 | 7614 | 8.19 | 132.0 | 1.062 | 47311 | 10.97 | 1.082 |
| tt | 27 | 1.52 | 7826 | 9.59 | 123.6 | 0.994 | 47316 | 10.13 | 1.000 |
| tt | 27 | 1.60 | 7826 | 9.68 | 124.4 | 1.000 | 47316 | 10.13 | 1.000 |
| tt | 27 | 1.68 | 7826 | 9.77 | 125.1 | 1.006 | 47316 | 10.13 | 1.000 |
| tt | 125 | 1.52 | 8282 | 11.38 | 115.0 | 0.924 | 47284 | 9.05 | 0.894 |
| tt | 125 | 1.60 | 8282 | 11.46 | 115.5 | 0.928 | 47284 | 9.05 | 0.893 |
| tt | 125 | 1.68 | 8282 | 11.54 | 115.9 | 0.932 | 47284 | 9.05 | 0.893 |
| ss | -40 | 1.52 | 8528 | 6.84 | 116.1 | 0.933 | 54403 | 9.84 | 0.971 |
| ss | -40 | 1.60 | 8528 | 6.93 | 117.1 | 0.941 | 54403 | 9.84 | 0.971 |
| ss | -40 | 1.68 | 8528 | 7.02 | 118.1 | 0.950 | 54403 | 9.84 | 0.971 |
| ss | 27 | 1.52 | 8765 | 8.18 | 110.9 | 0.891 | 54409 | 9.09 | 0.897 |
| ss | 27 | 1.60 | 8765 | 8.26 | 111.6 | 0.897 | 54409 | 9.09 | 0.897 |
| ss | 27 | 1.68 | 8765 | 8.34 | 112.3 | 0.903 | 54409 | 9.09 | 0.897 |
| ss | 125 | 1.52 | 9276 | 9.70 | 103.5 | 0.832 | 54373 | 8.13 | 0.802 |
| ss | 125 | 1.60 | 9276 | 9.77 | 104.0 | 0.836 | 54373 | 8.13 | 0.802 |
| ss | 125 | 1.68 | 9276 | 9.85 | 104.5 | 0.840 | 54373 | 8.13 | 0.802 |
| ff | -40 | 1.52 | 6603 | 9.73 | 148.9 | 1.197 | 40219 | 12.54 | 1.237 |
| ff | -40 | 1.60 | 6603 | 9.85 | 150.0 | 1.206 | 40219 | 12.54 | 1.237 |
| ff | -40 | 1.68 | 6603 | 9.96 | 151.1 | 1.215 | 40219 | 12.54 | 1.237 |
| ff | 27 | 1.52 | 6787 | 11.74 | 141.2 | 1.135 | 40223 | 11.60 | 1.144 |
| ff | 27 | 1.60 | 6787 | 11.85 | 142.0 | 1.141 | 40223 | 11.60 | 1.144 |
| ff | 27 | 1.68 | 6787 | 11.95 | 142.7 | 1.148 | 40223 | 11.60 | 1.144 |
| ff | 125 | 1.52 | 7181 | 13.97 | 130.7 | 1.050 | 40195 | 10.38 | 1.024 |
| ff | 125 | 1.60 | 7181 | 14.07 | 131.2 | 1.055 | 40195 | 10.38 | 1.024 |
| ff | 125 | 1.68 | 7181 | 14.17 | 131.7 | 1.059 | 40195 | 10.38 | 1.024 |
| sf | -40 | 1.52 | 8663 | 6.66 | 114.8 | 0.923 | 54403 | 8.83 | 0.871 |
| sf | -40 | 1.60 | 8663 | 6.75 | 115.8 | 0.931 | 54403 | 8.83 | 0.871 |
| sf | -40 | 1.68 | 8663 | 6.83 | 116.8 | 0.939 | 54403 | 8.83 | 0.871 |
| sf | 27 | 1.52 | 8904 | 7.95 | 109.8 | 0.883 | 54409 | 8.08 | 0.797 |
| sf | 27 | 1.60 | 8904 | 8.03 | 110.5 | 0.888 | 54409 | 8.08 | 0.797 |
| sf | 27 | 1.68 | 8904 | 8.11 | 111.2 | 0.894 | 54409 | 8.08 | 0.797 |
| sf | 125 | 1.52 | 9423 | 9.40 | 102.7 | 0.826 | 54373 | 7.09 | 0.700 |
| sf | 125 | 1.60 | 9423 | 9.47 | 103.2 | 0.830 | 54373 | 7.09 | 0.700 |
| sf | 125 | 1.68 | 9423 | 9.54 | 103.7 | 0.834 | 54373 | 7.09 | 0.700 |
| fs | -40 | 1.52 | 6499 | 10.02 | 150.4 | 1.209 | 40219 | 13.91 | 1.372 |
| fs | -40 | 1.60 | 6499 | 10.14 | 151.5 | 1.218 | 40219 | 13.91 | 1.372 |
| fs | -40 | 1.68 | 6499 | 10.25 | 152.6 | 1.227 | 40219 | 13.90 | 1.372 |
| fs | 27 | 1.52 | 6679 | 12.13 | 142.5 | 1.145 | 40223 | 12.98 | 1.281 |
| fs | 27 | 1.60 | 6679 | 12.24 | 143.2 | 1.151 | 40223 | 12.98 | 1.281 |
| fs | 27 | 1.68 | 6679 | 12.35 | 144.0 | 1.158 | 40223 | 12.98 | 1.281 |
| fs | 125 | 1.52 | 7068 | 14.49 | 131.6 | 1.058 | 40195 | 11.79 | 1.164 |
| fs | 125 | 1.60 | 7068 | 14.59 | 132.1 | 1.062 | 40195 | 11.79 | 1.164 |
| fs | 125 | 1.68 | 7068 | 14.69 | 132.6 | 1.066 | 40195 | 11.79 | 1.164 |

gm_times_rb = 0.973 (tt, 27 C, 1.6 V; 1 in strong inversion, ln 4 = 1.386 in weak)

gm_spread = 0.826 1.227
igm_spread = 0.688 1.517
iflat_spread = 0.700 1.372

supply_ua = 211.8 (ff, 125 C, 1.68 V, tables, without the XR load; bar 250)

## Output headroom at the 1.52 V crossings, from the tables

Each output's device keeps VDS - VDSAT of at least 50 mV with its client diode's node at the level the tables give there (mV).

| output | client | kind | current (uA) | units | ss -40 1.52 | ff 125 1.52 |
|---|---|---|---|---|---|---|
| IB | kag_eota IB | gm | 10.0 | 1 | +708 at 0.68 V | +605 at 0.62 V |
| IBT1 | DDCC1 IBT | gm | 10.0 | 1 | +752 at 0.64 V | +644 at 0.58 V |
| IBT2 | DDCC2 IBT | gm | 10.0 | 1 | +752 at 0.64 V | +644 at 0.58 V |
| CB1 | DDCC1 CB | flat | 10.0 | 1 | +82 at 0.28 V | +163 at 0.47 V |
| CB2 | DDCC2 CB | flat | 10.0 | 1 | +82 at 0.28 V | +163 at 0.47 V |

These clients are the pins of the resized cells, which are not built. The delivered kag_eota takes no bias current, and the delivered kag_ddcc takes a fixed 12 or 20 uA at IB, which these outputs do not serve: into that pin they lose their headroom at 1.52 V, and the joined cells' supply current fails the 2 mA row at ff, 125 C, 1.68 V.

## Simulated operating point (ngspice, schematic netlist, bench loads)

The tables' currents against ngspice at the same points (bar 15%, the plan's bar on the tool's predictions).

| point | I gm tables (uA) | I gm ngspice (uA) | error | I flat tables (uA) | I flat ngspice (uA) | error | gm MN1 tables (uS) | gm MN1 ngspice (uS) | error | supply ngspice (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 27 1.6 | 9.68 | 9.95 | -2.7% | 10.13 | 10.35 | -2.1% | 124.37 | 127.04 | -2.1% | 189.5 |
| ss -40 1.52 | 6.84 | 6.53 | +4.7% | 9.84 | 9.09 | +8.2% | 116.08 | 113.34 | +2.4% | 154.5 |
| ff 125 1.52 | 13.97 | 14.81 | -5.7% | 10.38 | 11.13 | -6.8% | 130.65 | 134.40 | -2.8% | 227.2 |

current_prediction_misses = 0

XR and VR against the VREF pin at both ends of the VREF range (mV; bar 5). The bench runs at 0.46 VDD.

| point | VREF / VDD | XR offset | VR offset |
|---|---|---|---|
| ss -40 1.52 | 0.40 | +0.36 | -0.09 |
| ss -40 1.52 | 0.55 | -1.74 | -1.75 |
| ff 125 1.52 | 0.40 | +1.95 | +0.82 |
| ff 125 1.52 | 0.55 | +0.85 | +0.32 |
| sf -40 1.52 | 0.40 | +0.29 | -0.11 |
| sf -40 1.52 | 0.55 | -23.42 | -20.43 |
| fs 125 1.52 | 0.40 | +2.63 | +0.89 |
| fs 125 1.52 | 0.55 | +1.35 | +0.34 |
| ff 125 1.68 | 0.40 | +2.04 | +1.04 |
| ff 125 1.68 | 0.55 | +0.87 | +0.53 |

offset_misses = 2

VDS - VDSAT of each saturated device at the 1.52 V crossings (mV; bar 50). Switches sit in triode and clamps and start-up devices are off by design; MOS capacitors are left out.

| device | model | ss -40 1.52 | ff 125 1.52 |
|---|---|---|---|
| MN1 | nfet_01v8_lvt | +525 | +381 |
| MN2A | nfet_01v8_lvt | +489 | +620 |
| MN2B | nfet_01v8_lvt | +489 | +620 |
| MN2C | nfet_01v8_lvt | +489 | +620 |
| MN2D | nfet_01v8_lvt | +489 | +620 |
| MP1 | pfet_01v8_lvt | +683 | +492 |
| MP2 | pfet_01v8_lvt | +694 | +227 |
| MO1 | pfet_01v8_lvt | +617 | +435 |
| MO2 | pfet_01v8_lvt | +660 | +475 |
| MO3 | pfet_01v8_lvt | +660 | +475 |
| MPF1 | pfet_01v8_lvt | +534 | +645 |
| MF1 | nfet_01v8_lvt | +716 | +323 |
| MF2 | nfet_03v3_nvt | +56 | +369 |
| MPF2 | pfet_01v8_lvt | +667 | +174 |
| MPF3 | pfet_01v8_lvt | +570 | +473 |
| MNFD | nfet_01v8_lvt | +584 | +437 |
| MC1 | nfet_01v8_lvt | +117 | +154 |
| MC2 | nfet_01v8_lvt | +117 | +154 |
| MPK | pfet_01v8_lvt | +570 | +473 |
| MNK | nfet_01v8_lvt | +584 | +437 |
| MI1X | nfet_03v3_nvt | +104 | +227 |
| MI2X | nfet_03v3_nvt | +104 | +239 |
| MT1X | nfet_01v8_lvt | +273 | +324 |
| MT2X | nfet_01v8_lvt | +273 | +324 |
| ML1X | pfet_01v8_lvt | +682 | +201 |
| ML2X | pfet_01v8_lvt | +682 | +190 |
| MOX | pfet_01v8_lvt | +629 | +492 |
| MK1X | nfet_01v8_lvt | +516 | +404 |
| MK2X | nfet_01v8_lvt | +516 | +404 |
| MI1V | nfet_03v3_nvt | +104 | +228 |
| MI2V | nfet_03v3_nvt | +102 | +233 |
| MT1V | nfet_01v8_lvt | +273 | +324 |
| MT2V | nfet_01v8_lvt | +273 | +324 |
| ML1V | pfet_01v8_lvt | +682 | +201 |
| ML2V | pfet_01v8_lvt | +684 | +196 |
| MOV | pfet_01v8_lvt | +628 | +489 |
| MK1V | nfet_01v8_lvt | +516 | +403 |
| MK2V | nfet_01v8_lvt | +516 | +403 |

margin_shorts = 0
