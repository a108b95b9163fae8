# kag_ddcc linearity

## 1. Figures

The ddcc_thd bench drives IN with a 250 mV p-p sine at 50 MHz around VREF.
DDCC1 runs at both window ends, with X = X0 + IN − OUT of the all-pass:
125 mV peak at 60° of shift and 235 mV peak at 140°. DDCC2 runs with
OUT at 500 mV p-p into 1 pF and 900 Ω. The post script takes the last 8 of
16 periods at 64 points a period through `tool/kagtune thd`, harmonics 2
to 9. Figures below are from `signoff sim signoff/kagtune.toml ddcc_thd` on
the extracted cell, 2026-12-22.

| THD (dB) | bar | tt 27 °C 1.60 V | ss −40 °C 1.52 V | ff 125 °C 1.52 V |
|---|---|---|---|---|
| DDCC2 at its output | −44 | −14.9 | −13.7 | −16.4 |
| DDCC1 at OUT, X 125 mV | −40 | −12.2 | refused: clipped | −16.9 |
| DDCC1 at OUT, X 235 mV | −40 | −10.1 | −2.0 | −14.8 |
| sum at OUT, low end | | −4.1 | | −6.7 |
| sum at OUT, high end | | −3.1 | 1.9 | −5.8 |

The sums take the EOTA at its −36 dB budget at X, since its bench is
another deck. Every row misses by 24 to 38 dB (`signoff/pending`,
`kagtune:spec:thd_ddcc*`).

## 2. Cause

A differential difference amplifier stays linear while both pairs stay
inside their linear range: the loop then forces the same differential
voltage on both, and their nonlinearities cancel. Two limits break this.

- Headroom (finding R20). Pair A's tail has no VDS left at the low end of
  its swing, so its current follows the signal. The same schematic with a
  2.2 V supply, tt, gives −45.4 and −36.1 dB for DDCC1 at the two window
  ends, against −12.9 and −10.3 dB at 1.6 V (scratch runs on the
  schematic netlist, 2026-12-22).
- Linear range. Each pair sees the whole of X − X0 in DDCC1 (235 mV) and of
  IN − VR in DDCC2 (125 mV) across its inputs. The 40 µm pairs run near
  weak inversion at 36 to 60 µA a device, so each switches fully at about
  ±70 mV; with 2.2 V of supply DDCC2 still gives −28.2 dB.

## 3. Attempts

| attempt | change | THD at tt, 1.6 V (DDCC2 / DDCC1 low / DDCC1 high) |
|---|---|---|
| 1 | attempt 2 of the small-signal sizing (`doc/sizing_kag_ddcc.md`), as built | −15.6 / −12.9 / −10.3 dB schematic, −14.9 / −12.2 / −10.1 dB extracted |
| 2 | each pair split into two sources with a tail each and 6 kΩ of high_po between them, CC 6 µm and CF 9 µm for the lower gm (scratch netlist, not kept) | −21.0 / −14.5 / −18.2 dB |

The second attempt widens the pairs' range but leaves pair A's tail without
headroom, so DDCC1 stays far from its bar. Both limits go back to review
with R20: a level shift of the four inputs into the range where one pair
type has room, with degenerated pairs, is the candidate.
