# kag_bias sizing report

Written by `tclsh sizing/kag_bias.tcl --report` on 2026-12-23 at commit bed46a8 (schematic netlist, tables of `make tables`), and copied here unchanged below this paragraph; `make sizing` writes it again into build/sizing.

## Reference currents at the 45 points, from the tables

The loop is solved from the tables' VGS with the resistors' own corner and temperature (an ngspice run of each resistor). Ratios are to tt, 27 C, 1.6 V.

| corner | temp (C) | VDD (V) | RB (ohm) | I gm (uA) | gm MN1 (uS) | gm / tt | RF (ohm) | I flat (uA) | flat / tt |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.52 | 7843 | 7.70 | 126.6 | 1.044 | 47311 | 10.93 | 1.083 |
| tt | -40 | 1.60 | 7843 | 7.79 | 127.7 | 1.053 | 47311 | 10.93 | 1.083 |
| tt | -40 | 1.68 | 7843 | 7.89 | 128.7 | 1.061 | 47311 | 10.93 | 1.083 |
| tt | 27 | 1.52 | 8061 | 9.21 | 120.5 | 0.994 | 47316 | 10.09 | 1.000 |
| tt | 27 | 1.60 | 8061 | 9.30 | 121.3 | 1.000 | 47316 | 10.09 | 1.000 |
| tt | 27 | 1.68 | 8061 | 9.39 | 122.0 | 1.006 | 47316 | 10.09 | 1.000 |
| tt | 125 | 1.52 | 8532 | 10.91 | 112.2 | 0.925 | 47284 | 9.00 | 0.892 |
| tt | 125 | 1.60 | 8532 | 10.99 | 112.6 | 0.929 | 47284 | 9.00 | 0.892 |
| tt | 125 | 1.68 | 8532 | 11.07 | 113.1 | 0.933 | 47284 | 9.00 | 0.892 |
| ss | -40 | 1.52 | 8785 | 6.59 | 113.1 | 0.933 | 54403 | 9.81 | 0.972 |
| ss | -40 | 1.60 | 8785 | 6.67 | 114.1 | 0.941 | 54403 | 9.81 | 0.972 |
| ss | -40 | 1.68 | 8785 | 6.76 | 115.1 | 0.949 | 54403 | 9.81 | 0.972 |
| ss | 27 | 1.52 | 9029 | 7.86 | 108.0 | 0.891 | 54409 | 9.06 | 0.898 |
| ss | 27 | 1.60 | 9029 | 7.94 | 108.8 | 0.897 | 54409 | 9.06 | 0.898 |
| ss | 27 | 1.68 | 9029 | 8.02 | 109.5 | 0.903 | 54409 | 9.06 | 0.898 |
| ss | 125 | 1.52 | 9556 | 9.31 | 101.0 | 0.833 | 54373 | 8.08 | 0.801 |
| ss | 125 | 1.60 | 9556 | 9.38 | 101.5 | 0.837 | 54373 | 8.08 | 0.801 |
| ss | 125 | 1.68 | 9556 | 9.45 | 101.9 | 0.841 | 54373 | 8.08 | 0.801 |
| ff | -40 | 1.52 | 6802 | 9.36 | 145.1 | 1.197 | 40219 | 12.50 | 1.238 |
| ff | -40 | 1.60 | 6802 | 9.47 | 146.2 | 1.206 | 40219 | 12.50 | 1.238 |
| ff | -40 | 1.68 | 6802 | 9.58 | 147.3 | 1.215 | 40219 | 12.50 | 1.238 |
| ff | 27 | 1.52 | 6991 | 11.26 | 137.6 | 1.135 | 40223 | 11.55 | 1.144 |
| ff | 27 | 1.60 | 6991 | 11.37 | 138.4 | 1.142 | 40223 | 11.55 | 1.144 |
| ff | 27 | 1.68 | 6991 | 11.47 | 139.2 | 1.148 | 40223 | 11.55 | 1.144 |
| ff | 125 | 1.52 | 7398 | 13.38 | 127.5 | 1.051 | 40195 | 10.32 | 1.022 |
| ff | 125 | 1.60 | 7398 | 13.47 | 128.0 | 1.055 | 40195 | 10.32 | 1.022 |
| ff | 125 | 1.68 | 7398 | 13.56 | 128.5 | 1.060 | 40195 | 10.31 | 1.022 |
| sf | -40 | 1.52 | 8924 | 6.42 | 111.8 | 0.922 | 54403 | 8.80 | 0.872 |
| sf | -40 | 1.60 | 8924 | 6.50 | 112.9 | 0.931 | 54403 | 8.80 | 0.872 |
| sf | -40 | 1.68 | 8924 | 6.58 | 113.9 | 0.939 | 54403 | 8.80 | 0.872 |
| sf | 27 | 1.52 | 9172 | 7.64 | 107.0 | 0.882 | 54409 | 8.04 | 0.797 |
| sf | 27 | 1.60 | 9172 | 7.72 | 107.7 | 0.888 | 54409 | 8.04 | 0.797 |
| sf | 27 | 1.68 | 9172 | 7.80 | 108.4 | 0.894 | 54409 | 8.04 | 0.797 |
| sf | 125 | 1.52 | 9707 | 9.03 | 100.1 | 0.826 | 54373 | 7.05 | 0.698 |
| sf | 125 | 1.60 | 9707 | 9.10 | 100.6 | 0.830 | 54373 | 7.05 | 0.698 |
| sf | 125 | 1.68 | 9707 | 9.17 | 101.1 | 0.834 | 54373 | 7.05 | 0.698 |
| fs | -40 | 1.52 | 6694 | 9.64 | 146.6 | 1.209 | 40219 | 13.87 | 1.374 |
| fs | -40 | 1.60 | 6694 | 9.75 | 147.7 | 1.218 | 40219 | 13.87 | 1.374 |
| fs | -40 | 1.68 | 6694 | 9.86 | 148.8 | 1.227 | 40219 | 13.86 | 1.374 |
| fs | 27 | 1.52 | 6880 | 11.63 | 138.9 | 1.146 | 40223 | 12.93 | 1.281 |
| fs | 27 | 1.60 | 6880 | 11.74 | 139.7 | 1.152 | 40223 | 12.93 | 1.281 |
| fs | 27 | 1.68 | 6880 | 11.84 | 140.4 | 1.158 | 40223 | 12.93 | 1.281 |
| fs | 125 | 1.52 | 7281 | 13.86 | 128.4 | 1.059 | 40195 | 11.73 | 1.162 |
| fs | 125 | 1.60 | 7281 | 13.96 | 128.9 | 1.063 | 40195 | 11.73 | 1.162 |
| fs | 125 | 1.68 | 7281 | 14.06 | 129.4 | 1.067 | 40195 | 11.73 | 1.162 |

gm_times_rb = 0.977 (tt, 27 C, 1.6 V; 1 in strong inversion, ln 4 = 1.386 in weak)

gm_spread = 0.826 1.227
igm_spread = 0.690 1.511
iflat_spread = 0.698 1.374

supply_ua = 207.4 (ff, 125 C, 1.68 V, tables, without the XR load; bar 250)

## Output headroom at the 1.52 V crossings, from the tables

Each output's device keeps VDS - VDSAT of at least 50 mV with its client diode's node at the level the tables give there (mV).

| output | client | kind | current (uA) | units | ss -40 1.52 | ff 125 1.52 |
|---|---|---|---|---|---|---|
| IB | kag_eota IB | gm | 10.0 | 1 | +712 at 0.68 V | +614 at 0.61 V |
| IBT1 | DDCC1 IBT | gm | 10.0 | 1 | +756 at 0.63 V | +654 at 0.57 V |
| IBT2 | DDCC2 IBT | gm | 10.0 | 1 | +756 at 0.63 V | +654 at 0.57 V |
| CB1 | DDCC1 CB | flat | 10.0 | 1 | +83 at 0.28 V | +167 at 0.47 V |
| CB2 | DDCC2 CB | flat | 10.0 | 1 | +83 at 0.28 V | +167 at 0.47 V |

## Simulated operating point (ngspice, schematic netlist, bench loads)

The tables' currents against ngspice at the same points (bar 15%, the plan's bar on the tool's predictions).

| point | I gm tables (uA) | I gm ngspice (uA) | error | I flat tables (uA) | I flat ngspice (uA) | error | gm MN1 tables (uS) | gm MN1 ngspice (uS) | error | supply ngspice (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 27 1.6 | 9.30 | 9.93 | -6.4% | 10.09 | 10.54 | -4.2% | 121.26 | 126.90 | -4.5% | 191.4 |
| ss -40 1.52 | 6.59 | 6.59 | -0.0% | 9.81 | 9.29 | +5.6% | 113.11 | 114.01 | -0.8% | 156.9 |
| ff 125 1.52 | 13.38 | 14.93 | -10.4% | 10.32 | 11.46 | -10.0% | 127.48 | 134.94 | -5.5% | 231.2 |

current_prediction_misses = 0

XR and VR against the VREF pin at both ends of the VREF range (mV; bar 5). The bench runs at 0.46 VDD.

| point | VREF / VDD | XR offset | VR offset |
|---|---|---|---|
| ss -40 1.52 | 0.40 | +0.54 | +0.08 |
| ss -40 1.52 | 0.55 | -0.37 | -0.42 |
| ff 125 1.52 | 0.40 | +2.55 | +1.26 |
| ff 125 1.52 | 0.55 | +1.41 | +0.79 |
| ff 125 1.68 | 0.40 | +2.61 | +1.45 |
| ff 125 1.68 | 0.55 | +1.38 | +0.95 |

offset_misses = 0

VDS - VDSAT of each saturated device at the 1.52 V crossings (mV; bar 50). Switches sit in triode and clamps and start-up devices are off by design; MOS capacitors are left out.

| device | model | ss -40 1.52 | ff 125 1.52 |
|---|---|---|---|
| MN1 | nfet_01v8_lvt | +525 | +381 |
| MN2A | nfet_01v8_lvt | +580 | +765 |
| MN2B | nfet_01v8_lvt | +580 | +765 |
| MN2C | nfet_01v8_lvt | +580 | +765 |
| MN2D | nfet_01v8_lvt | +580 | +765 |
| MP1 | pfet_01v8_lvt | +755 | +610 |
| MP2 | pfet_01v8_lvt | +676 | +200 |
| MO1 | pfet_01v8_lvt | +690 | +554 |
| MO2 | pfet_01v8_lvt | +733 | +594 |
| MO3 | pfet_01v8_lvt | +733 | +594 |
| MPF1 | pfet_01v8_lvt | +613 | +765 |
| MF1 | nfet_01v8_lvt | +709 | +323 |
| MF2 | nfet_03v3_nvt | +137 | +374 |
| MPF2 | pfet_01v8_lvt | +648 | +145 |
| MPF3 | pfet_01v8_lvt | +640 | +587 |
| MNFD | nfet_01v8_lvt | +585 | +439 |
| MC1 | nfet_01v8_lvt | +110 | +140 |
| MC2 | nfet_01v8_lvt | +110 | +140 |
| MPK | pfet_01v8_lvt | +640 | +587 |
| MNK | nfet_01v8_lvt | +585 | +439 |
| MI1X | nfet_03v3_nvt | +192 | +371 |
| MI2X | nfet_03v3_nvt | +194 | +387 |
| MT1X | nfet_01v8_lvt | +276 | +327 |
| MT2X | nfet_01v8_lvt | +276 | +326 |
| ML1X | pfet_01v8_lvt | +664 | +173 |
| ML2X | pfet_01v8_lvt | +663 | +158 |
| MOX | pfet_01v8_lvt | +702 | +612 |
| MK1X | nfet_01v8_lvt | +514 | +401 |
| MK2X | nfet_01v8_lvt | +514 | +401 |
| MI1V | nfet_03v3_nvt | +192 | +372 |
| MI2V | nfet_03v3_nvt | +191 | +380 |
| MT1V | nfet_01v8_lvt | +276 | +326 |
| MT2V | nfet_01v8_lvt | +276 | +326 |
| ML1V | pfet_01v8_lvt | +664 | +173 |
| ML2V | pfet_01v8_lvt | +665 | +165 |
| MOV | pfet_01v8_lvt | +701 | +608 |
| MK1V | nfet_01v8_lvt | +514 | +400 |
| MK2V | nfet_01v8_lvt | +514 | +400 |

margin_shorts = 0
