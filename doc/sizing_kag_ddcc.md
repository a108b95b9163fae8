# kag_ddcc sizing

## 1. Design

kag_ddcc is a differential difference amplifier with unity feedback, so
V(OUT) = V1 − V2 + V3. Two nfet_01v8_lvt pairs are paired as (V1, FB) and
(V3, V2), which balances DDCC1 at DC for any X0. Their drains share one
pfet_01v8_lvt mirror load (MP1, MP2). A pfet common-source stage (MP5) with a
self-cascoded nfet sink (MN7 over MN6) drives OUT, and the first stage is
compensated by a MIM capacitor CC in series with a poly resistor RC from the
mirror output to OUT. The tail current enters at IB into a self-cascoded
diode (MNC2 over MNB), and every tail and the sink copy that gate.

Each pair has its body on its own common source, so the 0.2 V between the
pairs' levels in DDCC1 does not change gm through the body effect. In layout
each pair therefore needs its own isolated p-well.

Power-down is PD high. MS1 and MS2 cut the first and second stages at VDD,
MSB opens the IB input, and MNC pulls the tail gate to VSS. OUT is then
high-impedance. The inverter MI1, MI2 makes the switch gate PDB.

The ports are listed in the table below. FB is the inverting input of the
first pair; the tile ties it to OUT, and the bench opens it at AC to measure
the loop.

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

The sizes are held in the sizing script, which writes them into the
schematic. They are listed below (W and L in µm).

| devices | type | W | L | nf |
|---|---|---|---|---|
| M1, M2, M3, M4 | nfet_01v8_lvt | 20 | 0.5 | 10 |
| MCA, MTA, MCB, MTB | nfet_01v8_lvt | 48 | 2 | 12 |
| MNC2, MNB | nfet_01v8_lvt | 8 | 2 | 2 |
| MN7, MN6 | nfet_01v8_lvt | 160 | 2 | 40 |
| MP1, MP2 | pfet_01v8_lvt | 24 | 1 | 6 |
| MP5 | pfet_01v8_lvt | 80 | 0.35 | 20 |
| MS1 | pfet_01v8_lvt | 20 | 0.35 | 4 |
| MS2 | pfet_01v8_lvt | 60 | 0.35 | 12 |
| MSB | nfet_01v8_lvt | 2 | 0.15 | 1 |
| MNC | nfet_01v8_lvt | 1 | 0.5 | 1 |
| MI1 | pfet_01v8_lvt | 1 | 0.35 | 1 |
| MI2 | nfet_01v8_lvt | 1 | 0.15 | 1 |
| CC | cap_mim_m3_1 | 8 | 8 | |
| RC | res_high_po_0p69 | | 2 | |

## 3. Figures

The ddcc_ac testbench runs both uses in one deck. DDCC2 takes V1 = V3 = IN
and V2 = VR into 1 pF in series with 900 Ω. DDCC1 takes V1 at VREF and
V2 = V3 at X0 = 0.65·VDD into 0.5 pF ∥ 10 kΩ. The lag θ is that of DDCC2
at 50 MHz, the path gain errors are taken at 1 MHz, and the phase margin of
each use is read with FB opened at AC. The current is drawn from VDD by each
cell alone, with IB from the testbench.

The schematic figures below were taken with `tclsh sizing/kag_ddcc.tcl` on
2026-12-22 (models from the kit's combined library, schematic netlist).

| figure | target | tt 27 °C 1.60 V | ss −40 °C 1.52 V | ff 125 °C 1.52 V | ff 125 °C 1.68 V |
|---|---|---|---|---|---|
| θ DDCC2 (°) | ≤ 3 | 3.37 missed | 2.19 met | 8.00 missed | 9.12 missed |
| gain error DDCC2 against 2 (%) | ±0.5 | +0.40 met | +0.56 missed | +1.90 missed | +0.80 missed |
| gain error V1 path (%) | ±0.5 | −0.47 met | −0.37 met | −6.12 missed | −6.39 missed |
| gain error V2 path (%) | ±0.5 | +1.22 missed | +5.12 missed | +3.73 missed | +3.98 missed |
| gain error V3 path (%) | ±0.5 | +2.00 missed | +6.80 missed | +4.72 missed | +4.76 missed |
| phase margin DDCC2 (°) | ≥ 60 | 47.0 missed | 44.9 missed | 57.9 missed | 63.6 met |
| phase margin DDCC1 (°) | ≥ 60 | 19.8 missed | 15.2 missed | 45.7 missed | 48.7 missed |
| loop unity gain DDCC2 (MHz) | | 375 | 410 | 228 | 229 |
| loop unity gain DDCC1 (MHz) | | 304 | 357 | 180 | 178 |
| current DDCC2 (mA) | ≤ 0.75 | 0.621 met | 0.580 met | 0.617 met | 0.633 met |
| current DDCC1 (mA) | ≤ 0.40 | 0.384 met | 0.379 met | 0.388 met | 0.390 met |

The same deck run by `signoff sim` on the schematic netlist at tt (a scratch
configuration with the project's limits, 2026-12-22) reads the kit's
continuous models and differs slightly. Its figures are given below.

| figure | tt 27 °C 1.60 V, signoff sim |
|---|---|
| θ DDCC2 (°) | 3.29 missed |
| gain error DDCC2, V1, V2, V3 paths (%) | +0.35 met, −0.60 missed, +1.68 missed, +2.20 missed |
| phase margin DDCC2, DDCC1 (°) | 44.7 missed, 17.7 missed |
| current DDCC2, DDCC1 (mA) | 0.617 met, 0.383 met |

## 4. Open points

The V2 and V3 paths of DDCC1 run 1.2 to 6.8% above the V1 path. At tt the
tails differ by 2.5% with 0.23 V between their drains, so the self-cascode
does not hold the tail current against the level difference of the pairs.
A true cascode with its own bias is the next step. At ff 125 °C the V1 path
itself falls by 6%, which points to a device leaving saturation at the low
pair's common source.

DDCC1 has 15 to 49° of phase margin into 0.5 pF. Its output pole at
gm(MP5)/0.5 pF lies near the loop's unity gain, so DDCC1 needs a larger CC or
more output-stage current than DDCC2, which one schematic with one size set
does not give.

The loop of DDCC2 reaches only 0.23 to 0.41 GHz. At tt and ss its low phase
margin peaks the closed loop and brings θ down to 3.4 and 2.2°, so the θ met
at ss is not a margin. A single-pole loop would need about 0.95 GHz for
3° at 50 MHz.

Headroom (VDS − VDSAT ≥ 50 mV), input capacitance at V2, power-down leakage,
layout and the extracted figures are not covered here.
