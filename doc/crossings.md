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
crossing's model files named one by one, as for kag_eota. The post script
`checks/bias_tran.py` measured the wake and took the prediction from
`tclsh sizing/kag_bias.tcl --wake` at the crossing's process, temperature
and supply.

The prediction takes the crossing's own passives (`--passives`), so at the
two crossings whose passives oppose the transistors (ss, −40 °C, 1.52 V, low
and ff, 125 °C, 1.52 V, high) it uses the run's own resistor corner.

The first run of the bench at the crossings found ff, −40 °C, 1.68 V waking
in 256 ns against the 200 ns row, IB overshooting and then creeping towards
its final value. A 48 µm header (12 µm before) removed the creep on the
schematic but not on the extracted cell, where CB1 and CB2 crept 2.4% over
600 ns while every node voltage stood still to six digits. The same deck
integrated with gear showed no creep, and a trapezoidal run at reltol 1e-5
a smaller one, so the creep came from the trapezoidal rule and not from the
circuit. The bench now integrates with gear, the header is back at 12 µm
(the wider one had raised every current by 3% and the supply current at fs,
125 °C, 1.52 V to 252 µA), and RB is 15.5 µm, which keeps the tt current at
10 µA. The case is kept as the rows `t_bias_fast_cold` and
`wake_err_fast_cold` of `signoff/bias.toml`.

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
| ss, −40, 1.52, high | 6.53 | 6.58 | 9.09 | 0.01 | 0.810 | 154.5 | 0.0397 | 150.0 | 144.5 | −3.6 | none |
| ff, 125, 1.52, low | 14.81 | 14.88 | 11.13 | 1.53 | 0.855 | 227.2 | 522 | 138.5 | 112.6 | −18.7 | none |
| ff, −40, 1.68, low | 10.48 | 10.52 | 13.00 | 0.76 | 0.836 | 227.1 | 0.0619 | 116.8 | 103.9 | −11.1 | none |
| ss, 125, 1.68, high | 10.43 | 10.48 | 8.74 | 0.47 | 0.828 | 172.6 | 23.4 | 178.5 | 151.8 | −15.0 | none |
| ss, −40, 1.52, low | 9.18 | 9.24 | 11.79 | 0.39 | 0.834 | 207.3 | 0.0397 | 109.7 | 112.9 | 2.9 | none |
| ff, 125, 1.52, high | 10.34 | 10.38 | 8.28 | 1.04 | 0.834 | 166.8 | 522 | 177.2 | 137.4 | −22.4 | none |
| sf, −40, 1.52, high | 6.38 | 6.42 | 8.28 | −0.51 | 0.778 | 144.0 | 0.0406 | 168.2 | 153.2 | −8.9 | none |
| fs, 125, 1.52, low | 15.34 | 15.44 | 12.39 | 1.87 | 0.867 | 245.4 | 1368 | 136.1 | 103.9 | −23.6 | none |
| tt, 27, 1.6, nominal | 9.95 | 10.00 | 10.35 | 0.59 | 0.831 | 189.5 | 0.557 | 154.5 | 125.6 | −18.7 | none |

Every run printed all of its figures. No reference was dead, every
prediction ran, and every crossing meets every row: the prediction lies
within 24% of the simulated wake everywhere, and the highest supply current
is 245.4 µA at fs, 125 °C, 1.52 V.
