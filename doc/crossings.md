# kag_eota at the crossings

## 1. Run

kag_eota's shortest bench (its impedance Z at X at 50 MHz and 1 MHz, X fed
through 1 F from a 1 V AC source, 11 VC points across the fixed window 0.60
to 0.90 V) was run once on the schematic netlist at each crossing of the
plan with `sh benches/crossings.sh`, and tabulated with
`python3 benches/crossings_table.py`, on 2026-12-22, outside CI. The passives
follow the transistors in the first four rows and oppose them in the next
two. The phase range and the gain deviation are those of the ideal all-pass
(1 − jx)/(1 + jx) with x = 2π·50 MHz·1 pF·Z, so they give the EOTA's own
share, with no DDCC lag and no capacitance at X outside the cell.

## 2. Results

The table gives |Z| at both ends of the window, the angle of Z over the
window, whether |Z| falls at every step of VC, the phase range and gain
deviation the EOTA alone gives, and the cell's supply current at VC_hi.

| crossing (process, °C, V, passives) | R(VC_lo) Ω | R(VC_hi) Ω | angle of Z (°) | monotone | phase range (°) | gain deviation (dB) | IDD at VC_hi (µA) |
|---|---|---|---|---|---|---|---|
| ss, −40, 1.52, high | 23860 | 954 | -29.9 to +9.7 | yes | 133.7 | 2.59 | 443 |
| ff, 125, 1.52, low | 4291 | 1149 | +10.5 to +11.9 | yes | 67.9 | 0.77 | 605 |
| ff, −40, 1.68, low | 6146 | 668 | +6.8 to +9.6 | yes | 101.9 | 0.94 | 642 |
| ss, 125, 1.68, high | 5972 | 1198 | +11.0 to +13.0 | yes | 83.7 | 0.89 | 482 |
| ss, −40, 1.52, low | 25680 | 923 | -48.3 to +8.0 | yes | 138.4 | 2.76 | 531 |
| ff, 125, 1.52, high | 3911 | 1140 | +12.3 to +14.4 | yes | 63.3 | 1.02 | 515 |
| sf, −40, 1.52, high | 6625 | 828 | +5.8 to +9.5 | yes | 99.9 | 0.81 | 508 |
| fs, 125, 1.52, low | 15526 | 1403 | -17.8 to +12.4 | yes | 110.8 | 2.90 | 540 |
| tt, 27, 1.6, nominal | 6190 | 917 | +8.8 to +11.0 | yes | 94.1 | 0.93 | 538 |

## 3. Misses

The tuning curve keeps one sense at every crossing, and the EOTA alone spans
at least 63.3° (ff, 125 °C, 1.52 V, high passives). Its gain deviation is
0.77 to 2.90 dB, against its 0.2 dB share of the flatness budget. At the
fast and typical crossings the angle is a nearly even +6° to +14°, the lag
of the loop X to Y to X. At the slow crossings with the window's highest R
the 100 fF at X turns the angle capacitive (−48° at ss, −40 °C). This miss
stands in `signoff/pending` as `project:eota_angle`.

The first netlist, without the capacitors at XR and X and with the window
ending at 0.85 V, gave 2.53 to 4.60 dB of deviation and an angle of +26° to
+61°. Decoupling XR by 1 pF took most of that away, because the signal
coupled into the reference through the input pairs' gates had made XR move
with X.

The headroom budget of 50 mV is not met at the four 1.52 V crossings. The
sizing report (`doc/sizing_kag_eota.md`, written by `tclsh
sizing/kag_eota.tcl`) lists each device's margin, and the miss stands as
`project:eota_headroom`. The supply current at VC_hi reaches 642 µA at ff,
−40 °C, 1.68 V for the EOTA alone (`project:current_budget`).
