# kag_eota and kag_bias at the crossings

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

## 4. kag_bias

kag_bias's bias_tran bench (the enabled operating point, the wake from PD's
fall at 20.5 ns over 800 ns of transient, and XR's ripple under the 50 MHz
tone) was run once on the schematic netlist `netlist/kag_bias.spice` at each
of the nine crossings of section 2 with `sh benches/crossings_bias.sh`,
and tabulated with
`python3 benches/crossings_bias_table.py build/crossings_bias/figures.txt`,
on 2026-12-23, outside CI. Each deck is the bench's own deck with the
crossing's model files included by hand, as for kag_eota. The post script
`checks/bias_tran.py` measured the wake and took the prediction from
`tclsh sizing/kag_bias.tcl --wake` at the crossing's process, temperature
and supply.

The prediction uses the passives that the sign-off corners pair with the
transistor corner (high with ss and sf, low with ff and fs, typical with tt).
At the two crossings whose passives oppose the transistors (ss, −40 °C,
1.52 V, low and ff, 125 °C, 1.52 V, high) this is not the run's own resistor
corner, so their wake error compares a wake with one resistor corner against
a prediction made with the other.

The first run of the bench at the crossings found one point where the cell
stopped meeting its wake row. At ff, −40 °C, 1.68 V, IB rose 7.9% over its
final value 35 ns after PD's edge and then crept towards its final value
while VDP sat 100 mV under VDD across the header MH (W = 12 µm then),
entering its 2% band only after 256 ns against the 200 ns row. With the
header widened to 48 µm, VDP sits 24 mV under VDD there and the same run
shows no creep (IB within 0.3% of final from 100 ns on). RB was lengthened
from 15 to 16 µm to bring the tt current back to 10 µA. The case is kept
as the rows `t_bias_fast_cold` and `wake_err_fast_cold` of `signoff/bias.toml`.
On the extracted cell that point still wakes in 236 ns, with CB1 and CB2
creeping 2.4% at constant terminal voltages, and both rows stand in
`signoff/pending` with their figures.

The table gives the enabled currents of IB, IBT1 and CB1, XR's offset against
the VREF pin and its ripple, the supply current enabled and in power-down,
the wake time, its prediction, the error 100·(prediction − t_bias)/t_bias,
and the rows of `signoff/bias.toml` that each crossing misses (named without
their `_cold` and `_hot` suffixes), from the run of the cell as committed.
The limits are 200 ns for t_bias, ±25% for the wake error, ±5 mV for the XR
and VR offsets, 1 mV of ripple, 250 µA enabled and 2 µA in power-down, 6 to
16.5 µA for the constant-gm outputs (IB, IBT1, IBT2) and 7 to 14 µA for the
flat ones (CB1, CB2). IBT2 and CB2 equal IBT1 and CB1 to the digits printed
at every crossing, and VR's offset stays within ±1.0 mV, so these are counted
in the last column but not shown.

| crossing (process, °C, V, passives) | ib (µA) | ibt1 (µA) | cb1 (µA) | xr_offset (mV) | xr_ripple (mV) | idd (µA) | ipd (nA) | t_bias (ns) | t_bias_pred (ns) | wake_err (%) | rows missed |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, −40, 1.52, high | 6.59 | 6.64 | 9.29 | 0.22 | 0.813 | 156.9 | 0.0397 | 142.9 | 145.4 | 1.8 | none |
| ff, 125, 1.52, low | 14.93 | 14.99 | 11.45 | 1.86 | 0.858 | 231.2 | 740 | 123.0 | 112.2 | −8.8 | none |
| ff, −40, 1.68, low | 10.44 | 10.49 | 13.21 | 0.91 | 0.844 | 229.0 | 0.0695 | 102.2 | 104.3 | 2.1 | none |
| ss, 125, 1.68, high | 10.38 | 10.43 | 8.90 | 0.69 | 0.828 | 173.9 | 33.5 | 174.3 | 151.7 | −13.0 | none |
| ss, −40, 1.52, low | 9.39 | 9.45 | 12.06 | 0.59 | 0.851 | 212.6 | 0.0397 | 152.2 | 145.4 | −4.4 | none |
| ff, 125, 1.52, high | 10.31 | 10.35 | 8.47 | 1.50 | 0.833 | 168.5 | 740 | 135.5 | 112.2 | −17.2 | none |
| sf, −40, 1.52, high | 6.44 | 6.48 | 8.47 | 0.08 | 0.800 | 146.4 | 0.0406 | 147.3 | 154.1 | 4.6 | none |
| fs, 125, 1.52, low | 15.63 | 15.71 | 12.85 | 3.47 | 0.868 | 252.1 | 1928 | 118.5 | 103.4 | −12.7 | bias_idd |
| tt, 27, 1.6, nominal | 9.93 | 9.98 | 10.54 | 0.78 | 0.834 | 191.4 | 0.823 | 137.1 | 125.9 | −8.2 | none |

Every run printed all of its figures. No reference was dead and every
prediction ran, within 17.2% of the simulated wake at every crossing.

One crossing misses a row. At fs, 125 °C, 1.52 V with low passives the cell
draws 252.1 µA enabled, 2.1 µA over the 250 µA that the rows hold at ff,
125 °C, 1.68 V, and 1928 nA in power-down, the most of the nine and 72 nA
under its limit. The miss stands in `signoff/pending` as
`project:bias_idd_fs`.
