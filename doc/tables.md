# kagtune device tables

## 1. Tables

The tool sizes devices from gm/ID tables of nfet_01v8_lvt, pfet_01v8_lvt and
nfet_03v3_nvt, built with ngspice from the sky130A kit at the five corners
tt, ss, ff, sf and fs and at −40, 27 and 125 °C. Each (device, corner,
temperature) gives one file, `build/tables/DEVICE_CORNER_TEMP.tsv`, 45 in
all. `tclsh tool/kagtune tables` builds the missing, stale or truncated ones
and keeps the rest. Lookups name the device, corner and temperature exactly,
so a table is never interpolated across corners or temperatures.

Each row holds one bias point. The columns are listed below.

| column | unit | content |
|---|---|---|
| L, W | µm | drawn length and finger width, nf = 1 |
| VDS, VSB, VGS | V | bias, as magnitudes for the pfet |
| ID_W | A/µm | drain current per width |
| gm_id, gds_id | 1/V | gm/ID and gds/ID |
| gm_gds | | intrinsic gain |
| vth, vdsat | V | as reported by the model, magnitudes |
| cgg_w, cgd_w, cdd_w | F/µm | gate, gate-drain and drain capacitance per width, overlaps included, junctions left out |

The header names the kit (`$PDK_ROOT/sky130A`), the corner's section of
`sky130.lib.spice`, the sha256 of that file and of every model file the deck
includes, the reference width, the grid and the command. The last line is a
row count. A file whose count line is missing or disagrees with its rows is
refused by name, and a file whose hashes differ from the kit's present files
is refused as stale and rebuilt.

## 2. Grid

The grid of each device is given below. Neighbouring lengths are at most
1.4× apart, and both lvt devices reach 4 µm. nfet_03v3_nvt stays inside its
model bins (0.5 µm ≤ L < 0.908 µm).

| axis | nfet_01v8_lvt | pfet_01v8_lvt | nfet_03v3_nvt |
|---|---|---|---|
| L (µm) | 0.15 0.1799 0.18 0.21 0.2499 0.25 0.32 0.4 0.4999 0.5 0.68 0.92 1.25 1.7 2.3 3.1 4.2 | 0.35 0.41 0.47 0.4999 0.5 0.55 0.64 0.87 1.18 1.6 2.17 2.95 4 | 0.5 0.55 0.5999 0.6 0.7 0.8 0.9 |
| jumps in L (µm) | 0.18 0.25 0.5 | 0.5 | 0.6 |
| W (µm) | 1 3 5 7 | 1 3 5 7 | 1 4 10 |
| reference W (µm) | 5 | 5 | 5 |
| VDS (V) | 0.05 0.1 0.2 0.3 0.45 0.6 0.9 1.2 1.6 1.8 | same | same |
| VSB (V) | 0 0.2 0.4 0.6 | same | same |
| VGS (V) | 0 to 1.8 in 25 mV steps | same | same |

The widths sit on the kit's W bin edges, so neighbouring widths share one W
bin. A lookup that names no W reads the reference width. The short-channel
lengths of the lvt devices are closer than 1.4× because ID and gds change
fastest there.

## 3. Model jumps in L

The kit's continuous models are continuous across most bin edges, but not
all. A test (tables-4.6) simulates ID on both sides of every bin edge inside
each grid, at every corner and temperature (|VGS| = 0.6 V, 0.7 V for the
pfet, 0.3 V for the native device, |VDS| = 0.6 V). The largest steps found
are listed below. An edge stepping by more than 1% must be a listed jump,
and a listed jump must step by more than 1%.

| device | edge | largest step in ID | treatment |
|---|---|---|---|
| nfet_01v8_lvt | L = 0.18 µm | 8.7% | jump |
| nfet_01v8_lvt | L = 0.25 µm | 6.3% | jump |
| nfet_01v8_lvt | L = 0.5 µm | 2.2% | jump |
| nfet_01v8_lvt | L = 1, 2, 4 µm | 0.5% or less | interpolated across |
| nfet_01v8_lvt | W = 3, 5 µm | 0.35% or less | grid point |
| pfet_01v8_lvt | L = 0.5 µm | 2.1% | jump |
| pfet_01v8_lvt | L = 1, 1.5, 2 µm | 0.75% or less | interpolated across |
| pfet_01v8_lvt | W = 3, 5 µm | 0.5% or less | grid point |
| nfet_03v3_nvt | L = 0.6 µm | 39.7% | jump |
| nfet_03v3_nvt | W = 4 µm | 0.0% | grid point |

The grid holds each jump and a length 0.1 nm below it. A lookup reads only
the grid lengths on its own side of every jump, and a length between the
point below the jump and the jump itself takes the value below. The
nfet_03v3_nvt step is a threshold change from −0.054 V to +0.036 V at tt,
27 °C, so its old grid (0.5, 0.55, 0.6 µm) read up to 33% low in ID just
below 0.6 µm.

## 4. Widths and W bins

The models bin in W as well as in L. ID/W is continuous across the W bin
edges but not constant inside a bin. At tt, 27 °C, L = 0.5 µm, VGS = 0.6 V
and VDS = 0.75 V, the nfet_01v8_lvt gives the figures below.

| W (µm) | 4.99 | 5 | 5.01 | 6 | 7 | 10 |
|---|---|---|---|---|---|---|
| ID/W (µA/µm) | 3.023 | 3.024 | 3.026 | 3.191 | 3.311 | 3.329 |

W = 6 µm lies in the same bin (5 to 7 µm) as the old tables' W = 5 µm and
still reads 5.5% apart, so naming the bin alone would not have removed the
old listed miss lookup-5.1 (W = 6 µm sized from a W = 5 µm table, 4.0% off
in gm and 5.1% in ID for the nfet, 6.1% in ID for the pfet). Inside a bin
the model parameters go as 1/W, so the tables hold a W axis at the bin
edges and the lookup interpolates in 1/W. Between 5 and 7 µm this gives
3.191 µA/µm at W = 6 µm, 0.02% from the direct value. `size_for` reads the
table at the width it returns, by iteration. lookup-5.1 now passes at its
3% bar (0.24% ID and 0.36% gm for the nfet, 1.48% and 0.92% for the pfet,
0.44% and 0.35% for the native device).

The cells of `netlist/kag_eota.spice` use the finger widths below (W/nf).
All of them lie inside the W grid, so the tables serve them.

| device | finger W (µm) | W bin (µm) |
|---|---|---|
| nfet_01v8_lvt | 1 (XMIN) | 1 to 3 |
| nfet_01v8_lvt | 2 (XMBS, XMV, XMNB, XMNCS) | 1 to 3 |
| nfet_01v8_lvt | 4 (XMVS, XMNBS, XMNCB, XM1 to XM4, XM9 to XM11) | 3 to 5 |
| nfet_01v8_lvt | 5 (XMRS) | 5 to 7 |
| pfet_01v8_lvt | 1 (XMIP) | 1 to 3 |
| pfet_01v8_lvt | 3 (XMPCB) | 3 to 5 |
| pfet_01v8_lvt | 4 (XMPV, XMPO, XM5 to XM8) | 3 to 5 |

A lookup reads these widths only when it names them with `-w`. Without it,
the reference width of 5 µm is read. At the bias above, a 1 µm nfet finger
carries 22% less ID/W than that, and a 1 µm pfet finger (L = 0.75 µm,
|VGS| = 0.7 V, |VDS| = 0.9 V) 24% more.

## 5. Interpolation

The lookup's rules are listed below. Out-of-grid asks fail with the device,
the axis and the value named, for example
`nfet_01v8_lvt: l 4.201 um is outside the table grid 0.15..4.2 um`.

| axis | rule |
|---|---|
| L | linear in 1/L, never across a jump; capacitances per width linear in L |
| W | linear in 1/W |
| VDS | linear |
| VSB | linear; at a fixed VGS, ID/W linear in its logarithm |
| VGS | monotone cubic (Fritsch-Carlson) along each curve, ID/W as its logarithm |
| gm/ID, ID/W asks | the VGS where the curve meets the target, on the monotone cubic, gm/ID from strong inversion down |
| corner, temperature | exact; a temperature without a table is refused with the temperatures that have one |

ID/W is taken in its logarithm at a fixed VGS because, below strong
inversion, it goes as the exponential of a threshold that moves about
linearly with VSB. A pfet at ff, 125 °C, L = 1.4 µm, W = 2 µm, VSB = 0.3 V
read 3.5% high in ID when linear in VSB and 0.6% low in its logarithm.
Lookups at a fixed gm/ID keep a fixed inversion level and stay linear.

## 6. Build

One ngspice deck runs a (device, corner). It holds one instance for each
(L, W) and sweeps VGS inside VSB inside VDS at each temperature still
needed, with `set num_threads=1`, writing binary raw files. A pool of
workers (`-j`, the core count by default) runs the decks side by side, each
in its own run folder, the largest first. Once ngspice ends, a second
process in the same folder turns the raw files into tables, so that the
post-processing of two decks also runs side by side. Each table is written
to a temporary name and renamed, and temporary files of a stopped build are
deleted by the next one. A stopped build resumes with the decks that still
miss a table (tables-5.1 stops a build after two of twelve tables, and the
rerun builds the five decks left and keeps the two tables).

The deck loads the corner's section of `sky130.lib.spice` without its
legacy files (RF devices, SONOS, the discrete resistor and capacitor
models), which take about 8 s to load and define none of the tabled
devices. The values are the same as with the full section. The 9324 rows
that the previous tt, 27 °C tables of both lvt devices, built from the full
section, share with the new ones agree within 1e-5 (the last printed digit),
and the direct .op points of sections 4, 7 and 8 load the full section.

The full set was built from nothing on 2026-12-22 on two cores.

| command | wall | CPU | tables | size |
|---|---|---|---|---|
| `taskset -c 0,1 tclsh tool/kagtune tables --out DIR` into an empty folder, VDS to 1.6 V | 96.6 s | 191.7 s | 45 | 596 MB |
| `taskset -c 0,1 tclsh tool/kagtune tables`, rebuild after the VDS grid grew to 1.8 V | 114.0 s | 217 s | 45 | |

The largest single process reached 192 MB (GNU time). `tclsh tool/tests/all.tcl` took 69.8 s
on two cores with the tables present and 143.7 s from a clean tree, where
its lookup tests build the tt, ss and ff tables (9 decks).

## 7. Accuracy between grid lengths

For each device, the test cases sit halfway in 1/L between every pair of
neighbouring grid lengths, at W = 5 µm and VSB = 0, at two VGS and two VDS
(nfet_01v8_lvt VGS 0.5 and 0.8 V, pfet_01v8_lvt 0.6 and 0.9 V,
nfet_03v3_nvt 0.3 and 0.6 V, VDS 0.3 and 0.9 V for all), at tt, 27 °C. The
direct .op values were written once by `tclsh tool/bench/lookup_points.tcl`
on 2026-12-22 into `tests/cases/lookup/`, and `tool/tests/lookup.test` runs
one test a case (lookup-7.*) with bars of 5% on ID and gm and 10% on gds.

The errors below were computed on 2026-12-22 with
`tclsh tool/bench/lookup_errors.tcl` over the 136 cases. Before the change
means the lookup and tables code of commit 5dc8c85 (linear in L, the old
grid, W = 5 µm) on its own tt, 27 °C tables, run once with `--lib` set to
that commit's `tool/lib`. That grid stopped at 2 µm for the nfet, so 8 of
the cases were refused.

| | cases answered | past a bar | ID median | ID worst | gm median | gm worst | gds median | gds worst |
|---|---|---|---|---|---|---|---|---|
| before | 128 of 136 | 38 | 1.64% | 33.4% | 1.52% | 13.2% | 2.24% | 39.0% |
| after | 136 of 136 | 0 | 0.45% | 4.35% | 0.44% | 4.17% | 0.35% | 8.33% |

The worst cases after the change are nfet_01v8_lvt at L = 0.164 µm,
VGS = 0.5 V, VDS = 0.9 V (4.35% in ID) and at L = 1.955 µm, VGS = 0.8 V,
VDS = 0.3 V (8.33% in gds). There is no listed miss.

## 8. Corners and temperatures

One off-grid point a device was compared with a direct .op at the same
corner and temperature (lookup-8.1, lookup-8.2). L, W, VDS and VSB lie
between grid points and VGS is looked up at gm/ID = 12 (8 for the native
device, which reaches 9.4 at most at ff, 125 °C). The errors of the
2026-12-22 run are listed below.

| corner, T | device | L, W (µm) | VDS, VSB (V) | ID | gm | gds |
|---|---|---|---|---|---|---|
| ss, −40 °C | nfet_01v8_lvt | 0.8, 4 | 0.7, 0.1 | −1.29% | −0.84% | +0.73% |
| ss, −40 °C | pfet_01v8_lvt | 1.4, 2 | 0.5, 0.3 | −0.88% | −0.35% | +1.90% |
| ss, −40 °C | nfet_03v3_nvt | 0.75, 6 | 1.0, 0.1 | +0.19% | +0.55% | +1.50% |
| ff, 125 °C | nfet_01v8_lvt | 0.8, 4 | 0.7, 0.1 | −1.49% | −1.45% | +0.26% |
| ff, 125 °C | pfet_01v8_lvt | 1.4, 2 | 0.5, 0.3 | +1.50% | +1.69% | +4.80% |
| ff, 125 °C | nfet_03v3_nvt | 0.75, 6 | 1.0, 0.1 | +0.49% | +0.65% | +1.55% |

## 9. Plots

`tclsh tool/bench/plot_tables.tcl` draws the plots below from the built
tables with ImageMagick (`magick`), at L = 0.5 µm (0.7 µm for the native
device), W = 5 µm (4 µm), |VDS| = 0.9 V and VSB = 0. Colour gives the
corner and the dash the temperature. Each image names the run and the model
hash in its footer. At a given gm/ID the corners nearly coincide, while
temperature moves the weak-inversion limit of gm/ID.

![nfet_01v8_lvt gm/ID against ID/W](tables_nfet_01v8_lvt_gmid.png)
![nfet_01v8_lvt gm/gds against gm/ID](tables_nfet_01v8_lvt_gain.png)
![pfet_01v8_lvt gm/ID against ID/W](tables_pfet_01v8_lvt_gmid.png)
![pfet_01v8_lvt gm/gds against gm/ID](tables_pfet_01v8_lvt_gain.png)
![nfet_03v3_nvt gm/ID against ID/W](tables_nfet_03v3_nvt_gmid.png)
![nfet_03v3_nvt gm/gds against gm/ID](tables_nfet_03v3_nvt_gain.png)
