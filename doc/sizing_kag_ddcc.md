# kag_ddcc sizing

## 1. Design

kag_ddcc is a differential difference amplifier with unity feedback, so
V(OUT) = V1 − V2 + V3. Two nfet_01v8_lvt pairs are paired as (V1, FB) and
(V3, V2), which balances DDCC1 at DC for any X0. Each pair has its body on
its own common source (SA, SB), so the level difference between the pairs
in DDCC1 does not move gm through the body effect; in layout each pair
sits in its own isolated p-well. Both pairs drive one pfet_01v8_lvt mirror
(MP1, MP2). A pfet common-source stage MP5 drives OUT against a cascoded
nfet sink (MN7 over MN6), and CC in series with RC from the mirror output
D2 to OUT sets the loop's unity gain and phase margin.

The tail current enters at IB. It flows through RB from the cascode gate
NC to the bias gate NB, so NC sits IB·RB above NB and holds the lower
devices of the tails (MTA, MTB), the bias stack (MNB) and the sink (MN6)
in saturation under their cascodes (MCA, MCB, MNC2, MN7). MP5 runs at the
mirror's current density, so the mirror is balanced at DC.

CF, from V3 to the mirror's diode node D1, is a lead for the DDCC2 use. In
DDCC2, V3 is IN: the current through CF is mirrored into D2 with the sign of
the input pairs, which puts a zero at about 2·gm(M1)/CF in the closed loop.
Its lag term is CC/gm(M1), so with CF near twice CC the two track over the
corners. In DDCC1, V3 is XR, which carries no signal, and CF only loads D1.

Power-down is PD high. MS1 and MS2 cut the first and second stages at VDD,
MSB opens the IB input, and MNC and MNC3 pull NB and NC to VSS. OUT is
then high-impedance. The inverter MI1, MI2 makes the switch gate PDB.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.52 to 1.68 V |
| V1, V3 | input | added inputs |
| V2 | input | subtracted input |
| OUT | output | V1 − V2 + V3 |
| FB | input | feedback input, tied to OUT |
| IB | input | tail reference current, 20 µA (DDCC2), 12 µA (DDCC1) |
| PD | input | power-down, active high |

## 2. Sizes

The sizes are held in `sizing/kag_ddcc.tcl`, which writes them into the
schematic and checks each finger against the kit's bins (W and L in µm).

| devices | type | W | L | nf |
|---|---|---|---|---|
| M1, M2, M3, M4 | nfet_01v8_lvt | 40 | 0.5 | 10 |
| MTA, MCA, MTB, MCB | nfet_01v8_lvt | 96 | 2 | 24 |
| MNB, MNC2 | nfet_01v8_lvt | 16 | 2 | 4 |
| MN6, MN7 | nfet_01v8_lvt | 320 | 2 | 80 |
| MP1, MP2 | pfet_01v8_lvt | 8 | 0.35 | 2 |
| MP5 | pfet_01v8_lvt | 26.4 | 0.35 | 6 |
| MS1 | pfet_01v8_lvt | 20 | 0.35 | 4 |
| MS2 | pfet_01v8_lvt | 60 | 0.35 | 12 |
| MSB | nfet_01v8_lvt | 10 | 0.15 | 2 |
| MNC, MNC3 | nfet_01v8_lvt | 1 | 0.5 | 1 |
| MI1 | pfet_01v8_lvt | 1 | 0.35 | 1 |
| MI2 | nfet_01v8_lvt | 1 | 0.15 | 1 |
| CC | cap_mim_m3_1 | 13 | 13 | |
| CF | cap_mim_m3_1 | 18 | 18 | |
| RC | res_high_po_0p69 | | 6 | |
| RB | res_high_po_0p69 | | 36 | |

The tails carry 6·IB (72 µA in DDCC1, 120 µA in DDCC2), the sink 20·IB.

## 3. Attempts

| attempt | change | result on the schematic |
|---|---|---|
| 1 | self-cascoded tails (top and bottom on one gate), mirror L = 1 µm, MP5 W = 80 µm at L = 0.35 µm | MP5 ran at a third of the mirror's current density, so the mirror output sat 0.4 V above its diode at ff 125 °C with MP2 in triode; path errors 1.2 to 6.8%, DDCC1 phase margin 15 to 49° |
| 2 | one current density in mirror and MP5; true cascodes biased through RB; wider, longer pairs; CF lead; CC, RC and CF set on the extracted cell (table below) | θ met at tt and ss, phase margin of DDCC2 met; path errors, Cx and headroom missed (below) |

The compensation was set on the extracted netlist of the first layout, with
only the two MIM capacitors and RC changed in it, by `signoff sim` on the
rows of `signoff/ddcc.toml` (2026-12-22). Phase margin is stability, so it
was taken first; the lead's zero then lifts DDCC2's gain at 50 MHz.

| CC (µm) | RC (µm) | CF (µm) | θ tt / ss −40 / ff 125 / ss 125 (°) | PM DDCC2 least (°) | PM DDCC1 least (°) | DDCC2 gain error tt (%) | share tt / ss / ff (dB) |
|---|---|---|---|---|---|---|---|
| 13 | 6 | 18 | 2.26 / 0.85 / 5.09 / 3.29 | 59.3 | 49.7 | +1.88 | 1.87 / 2.49 / 1.97 |
| 14 | 8 | 19.5 | 2.11 / 0.14 / 5.57 / 2.73 | 67.9 | 48.1 | +0.40 | 1.95 / 2.55 / 2.00 |
| 14.5 | 5 | 21 | 2.87 / 1.66 / 6.50 / 5.52 | 60.5 | 58.0 | +4.41 | 1.97 / 2.61 / 2.76 |
| 15 | 6 | 15 | 6.23 / 5.79 / 9.91 / 8.50 | 66.9 | 53.2 | −1.80 | 2.02 / 2.62 / 2.35 |
| 15 | 6 | 18 | 4.71 / 3.67 / 8.48 / 6.75 | 66.0 | 57.8 | +0.00 | 2.01 / 2.64 / 2.25 |
| 15 | 6 | 21 | 3.24 / 1.80 / 7.20 / 5.53 | 65.8 | 61.8 | +2.58 | 2.00 / 2.63 / 2.42 |
| **15** | **6** | **23** | 2.38 / 0.83 / 6.54 / 5.12 | 66.0 | 64.1 | +4.73 | 1.99 / 2.74 / 2.89 |

## 4. Figures

The figures below are the output of `tclsh sizing/kag_ddcc.tcl --report
build/sizing/kag_ddcc.md`, run on 2026-12-22 on the schematic netlist
with the sizes of section 2 and the kit's combined models (run by `make sizing` in
CI). The first table is the tool's headroom budget from the corner tables:
each stack's VDS − VDSAT less the 50 mV bar per device, at the lowest or
highest gate and output of its swing (IN ± 125 mV, X0 ± 235 mV, DDCC2's
OUT ± 250 mV). The second is the same margin simulated by ngspice at the
extremes of the swing at the two headroom crossings. Both find pair A's
tail stack short at every point; the simulated shortfall is larger (DDCC2
at ss: MCA −229 mV and MTA −60 mV, a stack total of −389 mV with the two
50 mV bars, against −304 mV from the tables, which read VGS at
VDS = 0.45 V and VDSAT at 0.2 V). The bench
figures follow the ddcc_ac deck, which `signoff sim` runs in its own
compatibility mode, so its figures differ slightly (the rows in
`signoff/ddcc.toml` and `signoff/pending` carry those).

### Headroom budget from the tables (VDS - VDSAT - 50 mV a device, mV)

| use | stack | tt | ss | ff | ffh |
|---|---|---|---|---|---|
| ddcc1 | tail A | -177 short | -241 short | -197 short | -117 short |
| ddcc1 | tail B | -47 short | -123 short | -79 short | +25 |
| ddcc1 | pair A | +420 | +287 | +485 | +565 |
| ddcc1 | pair B | +70 | -51 short | +147 | +203 |
| ddcc1 | output pfet | +316 | +347 | +175 | +255 |
| ddcc1 | sink | +361 | +364 | +262 | +342 |
| ddcc2 | tail A | -253 short | -304 short | -293 short | -213 short |
| ddcc2 | tail B | -253 short | -304 short | -293 short | -213 short |
| ddcc2 | pair A | +195 | +82 | +232 | +312 |
| ddcc2 | pair B | +320 | +207 | +357 | +437 |
| ddcc2 | output pfet | +112 | +159 | -52 short | +28 |
| ddcc2 | sink | +187 | +200 | +73 | +153 |

### Simulated least VDS - VDSAT at the swing extremes (mV; bar 50)

DDCC1 steps IN and OUT over their swing, X = IN - OUT within the window's swing; DDCC2 steps IN on V1 and V3 (X names that step). Switches and the inverter are left out.

| device | ddcc1 ss | ddcc1 ff | ddcc2 ss | ddcc2 ff |
|---|---|---|---|---|
| M1 | +303 at IN +125 X +0 mV | +499 at IN +125 X +0 mV | +175 at IN +125 X +125 mV | +284 at IN +125 X +125 mV |
| M2 | +312 at IN +125 X +0 mV | +473 at IN +125 X +0 mV | +164 at IN +125 X +125 mV | +248 at IN +125 X +125 mV |
| M3 | +64 at IN +125 X +235 mV | +283 at IN +125 X +235 mV | +250 at IN +125 X +125 mV | +348 at IN +125 X +125 mV |
| M4 | -4 at IN +125 X +235 mV short | +158 at IN +125 X +235 mV | +319 at IN +125 X +125 mV | +424 at IN +125 X +125 mV |
| MCA | -164 at IN -125 X +0 mV short | -119 at IN -125 X +0 mV short | -229 at IN -125 X -125 mV short | -310 at IN -125 X -125 mV short |
| MTA | -37 at IN -125 X +0 mV short | +9 at IN -125 X +0 mV short | -60 at IN -125 X -125 mV short | -55 at IN -125 X -125 mV short |
| MCB | +100 at IN -125 X -235 mV | +167 at IN -125 X -235 mV | -166 at IN -125 X -125 mV short | -221 at IN -125 X -125 mV short |
| MTB | +89 at IN -125 X -235 mV | +62 at IN -125 X -235 mV | +13 at IN -125 X -125 mV short | +35 at IN -125 X -125 mV short |
| MNC2 | +347 at IN -125 X +0 mV | +156 at IN -125 X +0 mV | +295 at IN -125 X -125 mV | +37 at IN -125 X -125 mV short |
| MNB | +92 at IN -125 X +0 mV | +61 at IN -125 X +0 mV | +139 at IN -125 X -125 mV | +159 at IN -125 X -125 mV |
| MP1 | +609 at IN -125 X +0 mV | +75 at IN -125 X +0 mV | +620 at IN -125 X -125 mV | +99 at IN -125 X -125 mV |
| MP2 | +585 at IN +0 X +125 mV | -2 at IN +0 X +125 mV short | -16 at IN -125 X -125 mV short | +34 at IN -125 X -125 mV short |
| MP5 | +379 at IN +125 X +0 mV | +185 at IN -125 X -235 mV | +205 at IN +125 X +125 mV | -47 at IN +125 X +125 mV short |
| MN7 | +368 at IN +0 X +125 mV | +317 at IN -125 X +0 mV | -244 at IN -125 X -125 mV short | -22 at IN -125 X -125 mV short |
| MN6 | +92 at IN +0 X +125 mV | +63 at IN -125 X +0 mV | -77 at IN -125 X -125 mV short | +152 at IN -125 X -125 mV |

margin_shorts = 21

### Bench figures (ddcc_ac, schematic netlist)

| figure | tt 27 C 1.60 V | ss -40 C 1.52 V | ff 125 C 1.52 V | ff 125 C 1.68 V |
|---|---|---|---|---|
| theta_deg | 2.758 met | 0.443 met | 6.782 missed | 7.318 missed |
| gain_err_ddcc2_pct | 3.482 missed | 6.283 missed | 4.720 missed | 3.735 missed |
| gain_err_v2_pct | 3.769 missed | 5.738 missed | 3.985 missed | 2.605 missed |
| gain_err_v3_pct | 25.870 missed | 23.765 missed | 30.663 missed | 28.988 missed |
| gain_err_ddcc2_1mhz_pct | -0.500 missed | -0.032 met | -0.933 missed | -1.084 missed |
| gain_err_v1_1mhz_pct | -1.490 | -0.980 | -3.030 | -3.037 |
| gain_err_v2_1mhz_pct | 0.500 missed | 1.966 missed | 0.735 missed | 0.691 missed |
| gain_err_v3_1mhz_pct | 0.570 missed | 2.023 missed | 0.842 missed | 0.786 missed |
| pm_ddcc2_deg | 83.214 met | 78.990 met | 79.076 met | 82.328 met |
| pm_ddcc1_deg | 73.578 met | 67.362 met | 75.150 met | 80.722 met |
| ugf_ddcc2_mhz | 186.286 | 172.911 | 127.773 | 134.660 |
| ugf_ddcc1_mhz | 134.861 | 161.373 | 92.446 | 93.597 |
| lag_ddcc1_deg | 14.711 | 8.430 | 22.408 | 25.934 |
| lag_hand_deg | 20.342 | 17.215 | 28.407 | 28.111 |
| lag_ratio | 0.723 | 0.490 | 0.789 | 0.923 |
| cx_v2_ff | 61.076 missed | 61.334 missed | 61.203 missed | 61.940 missed |
| idd_ddcc2_ma | 0.635 met | 0.505 met | 0.633 met | 0.637 met |
| idd_ddcc1_ma | 0.384 met | 0.383 met | 0.384 met | 0.384 met |

Power-down current, ff, 125 C, 1.68 V, PD high, IB open:

ipd_na = 863.52

## 5. Open points

Pair A's tail has no headroom. Its gate sits at VDD/2 − 125 mV at the low
end of IN, and an nfet_01v8_lvt input device needs 0.637 V of VGS at
ss, −40 °C and 1.5 µA/µm (`tool/kagtune lookup nfet_01v8_lvt vgs --corner
ss --temp -40 --l 0.5 --w 2 --vds 0.4 --vsb 0 --id_w 1.5e-6`), so its
common source reaches 0.01 to 0.15 V and neither a single tail nor a
cascode keeps 50 mV. The tails then differ with the 0.28 V between the
pairs' levels in DDCC1, which is most of the X path error. A pfet pair at
the same level has no room either: it needs 0.748 V of VSG there (the same
lookup for pfet_01v8_lvt), which puts its source above 1.52 V once its
gate reaches VDD/2 + 125 mV. A native nfet_03v3_nvt already carries
2.0 µA/µm at VGS = 0 at ss, −40 °C and 21 µA/µm at ff, 125 °C (the lower
end of its tables at L = 0.5 µm, VDS = 0.3 V), so it needs no positive VGS;
a direct ngspice sweep of one device (W = 20 µm, nf = 4, L = 0.5 µm,
VDS = 0.3 V, 30 µA; scratch deck, 2026-12-22, not kept) read −0.30 V at
ff, 125 °C. It fits at VDD/2 − 125 mV but not at the high end of the
swings (X0 + 235 mV in DDCC1, VDD/2 + 250 mV on FB in DDCC2) at
ff, 125 °C, where its source rises 0.3 V above its gate and a mirror load
at 1.52 V leaves it no VDS; two device types in the two pairs would not
hold their gm ratio to 0.5%
over the corners. This goes back to review as finding R20: matched
level-shifting followers at the four inputs, or a folded load, are the
candidates.

CF lowers the mirror pole, which the X and FB paths pass and the V1 path
does not, so at 50 MHz the X path runs 2.6 to 5.7% above the V1 path on
the schematic (4.2 to 7.7% extracted) and the V3 path 24 to 31% (CF's own
zero). The lead's zero also lifts DDCC2's gain at 50 MHz by 3.5 to 6.3%.
The DDCC2 lag is met at tt and ss, −40 °C but reaches 6.8 to 7.3° at
ff, 125 °C, where the loop's unity gain is lowest. The input capacitance at
V2 is 60 fF (68 fF extracted) against the 30 fF budget: the 40 µm input devices set it.

The benches feed IB at a fixed 12 and 20 µA at every temperature. The
plan's β-multiplier gives about 1.5 times its 27 °C current at 125 °C,
which would raise the loop's unity gain at ff, 125 °C, where the lag
misses; kag_bias does not feed this IB input (see its report).
