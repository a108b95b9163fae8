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
voltage on both, and their nonlinearities cancel. Two limits break this,
and the runs below show that both must be mended.

- Linear range. Each pair sees the whole of X − X0 in DDCC1 (235 mV) and of
  IN − VR in DDCC2 (125 mV) across its inputs. The 40 µm pairs run near
  weak inversion at 36 to 60 µA a device, so each switches fully at about
  ±70 mV. More supply alone does not help: the same schematic at 2.2 V, tt,
  gives −28.2, −17.6 and −14.2 dB for DDCC2 and DDCC1 at the two window
  ends (`signoff sim signoff/kagtune.toml ddcc_thd --schematic --corner tt
  --at vdd=2.2`, 2026-12-22).
- Headroom (finding R20). Pair A's tail has no VDS left at the low end of
  its swing, so its current follows the signal. The degenerated pairs of
  attempt 2 below reach −45.4 and −36.1 dB for DDCC1 with 2.2 V of supply
  but only −14.5 and −18.2 dB at 1.6 V.

## 3. Attempts

| attempt | change | THD at tt (DDCC2 / DDCC1 low / DDCC1 high) |
|---|---|---|
| 1 | attempt 2 of the small-signal sizing (`doc/sizing_kag_ddcc.md`), as built | 1.6 V: −15.6 / −12.9 / −10.3 dB schematic, −14.9 / −12.2 / −10.1 dB extracted; 2.2 V: −28.2 / −17.6 / −14.2 dB schematic |
| 2 | each pair split into two sources with a tail each (W = 48 µm) and 6 kΩ of res_high_po_0p69 (L = 12.98 µm) between them, CC 6 µm and CF 9 µm for the lower gm | 1.6 V: −21.0 / −14.5 / −18.2 dB; 2.2 V: −28.2 / −45.4 / −36.1 dB |

Attempt 2 ran on a scratch netlist that is not kept: the schematic netlist
of attempt 1 with the changes listed, through the committed
`benches/ddcc_thd.spice` and `checks/ddcc_thd.sh` in ngspice (combined
models, tt, 27 °C, 2026-12-22). It widens the pairs' range, and DDCC1 then
comes near its bar once it has headroom, but at 1.6 V pair A's tail still
has none. Both limits go back to review with R20: degenerated pairs, with a
level shift of the four inputs into the range where one pair type has room,
are the candidate.
