# kag_eota linearity

## 1. Figure

The EOTA's share of the linearity budget is −36 dB at X. The eota_lin bench
drives X with a 216 mV peak sine at 50 MHz around its own DC level and takes
the THD of the current into X, harmonics 2 to 9, at VC_lo and VC_hi. The
extracted cell misses the row by 15 to 23 dB at every corner run
(`signoff/pending`, `kagtune:spec:thd_*`).

## 2. Cause

Three limits act together, and each sits in the EOTA's architecture rather
than in one size.

- The tail current sets both R and the linear range. At VC_lo each tail
  device of the cell carries 6.4 µA (tt), so a degenerated pair handles about
  2·I·(RD/2 + 1/gm) ≈ 108 mV before one side cuts off. OTA1 sees the whole
  216 mV at its input, and OTA2 sees the 85 mV swing at Y.
- OTA2 must deliver 216 mV/R into X, 35 µA at VC_lo, from a bank whose four
  tails carry 51 µA together, so its output is class A at two thirds of its
  limit.
- X swings ±216 mV at the output of the telescopic stack, where the pfet
  mirror and cascode of OTA2 leave their saturation by 60 to 80 mV at tt
  (`doc/sizing_kag_eota.md`).

A diagnosis run with OTA1 replaced by an ideal transconductor of the same
gm still gave −20.9 dB at VC_lo, so OTA2 alone is past the budget.

## 3. Attempts

Each attempt was run on the schematic netlist at tt, 27 °C, 1.6 V with the
eota_lin stimulus, on 2026-12-22, from edited copies of `netlist/kag_eota.spice`
that are not kept in the repository. The first row is the
cell as committed.

| attempt | change | THD at VC_lo (dB) | THD at VC_hi (dB) | IDD at VC_hi (µA) | R window (Ω) |
|---|---|---|---|---|---|
| 1 | as committed (XR and X capacitors, window 0.60 to 0.90 V) | −14.3 | −20.6 | 538 | 6190 to 917 |
| 2 | tail currents doubled, RD from 3 to 8 µm | −20.3 | −20.2 | 888 | 3308 to 1153 |
| 3 | OTA1 input taken from a 0.4 divider X to XR | −19.3 | −29.6 | 538 | 19433 to 2551, folds |
| 4 | eight OTA2 copies, tail currents doubled | −17.4 | −19.0 | 1417 | 1111 to 301 |
| 5 | cascode gate levels lowered by the string | −15.1 | −21.2 | 541 | 6032 to 942 |

No attempt comes within 10 dB of the row, and those that come nearest cost
the current budget (attempt 4) or the tuning curve (attempt 3). The row is
kept with its figure, and the architecture goes back to review under
finding R17: a linear range that does not fall with the tail current needs
either input attenuation on both OTAs with the R lost to it made up by gm,
or tuning by Rconv at a fixed, higher tail current.
