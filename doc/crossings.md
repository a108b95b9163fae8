# kag_eota at the crossings

## 1. Run

kag_eota's shortest bench (the impedance at X at 50 MHz and 1 MHz, X fed
through 1 F from a 1 V AC source, 11 VC points across the fixed window
0.60 to 0.85 V) was run once on the schematic netlist at each crossing of the
plan, with `sh benches/crossings.sh` on 2026-12-22, outside CI. The passives
follow the transistors in the first four rows and oppose them in the next
two. The range column is 2·(atan(ωR(VC_lo)C) − atan(ωR(VC_hi)C)) with
C = 1 pF and R = |Z|, so it leaves out the angle of Z.

## 2. Results

The table gives |Z| at both ends of the window, the angle of Z over the
window, whether |Z| falls at every step of VC, the range it would give and
the cell's supply current at VC_hi.

| crossing (process, °C, V, passives) | R(VC_lo) Ω | R(VC_hi) Ω | angle of Z (°) | monotone | range (°) | IDD at VC_hi (µA) |
|---|---|---|---|---|---|---|
| ss, −40, 1.52, high | 37513 | 1318 | +30.1 to +60.7 | yes | 125.3 | 383 |
| ff, 125, 1.52, low | 4695 | 1401 | +31.4 to +41.8 | yes | 64.2 | 548 |
| ff, −40, 1.68, low | 6427 | 828 | +27.5 to +42.1 | yes | 98.1 | 563 |
| ss, 125, 1.68, high | 6934 | 1604 | +35.0 to +48.1 | yes | 77.2 | 432 |
| ss, −40, 1.52, low | 51983 | 1197 | +26.2 to +56.5 | yes | 131.8 | 460 |
| ff, 125, 1.52, high | 4770 | 1520 | +35.9 to +46.6 | yes | 61.5 | 465 |
| sf, −40, 1.52, high | 7568 | 1105 | +29.2 to +41.5 | yes | 96.1 | 446 |
| fs, 125, 1.52, low | 20608 | 1766 | +32.8 to +53.9 | yes | 104.4 | 486 |
| tt, 27, 1.6, nominal | 6797 | 1180 | +30.7 to +44.5 | yes | 89.1 | 476 |

## 3. Misses

The tuning curve keeps one sense at every crossing, and |Z| alone spans
more than 60° everywhere, with 1.5° to spare at ff, 125 °C, 1.52 V with high
passives. The angle of Z is inductive by 26° to 61°, which is far outside
the EOTA's share of the gain-flatness budget. The cause is the lag of the
loop X to Y to X, set by the mirror poles of the two OTAs and the pole at Y.
This miss stands in `signoff/pending` as `project:eota_angle`.

The headroom budget of 50 mV is not met at the four 1.52 V crossings either.
The sizing report (`doc/sizing_kag_eota.md`, written by
`tclsh sizing/kag_eota.tcl`) lists each device's margin, and the miss stands
as `project:eota_headroom`.
