# kagtune

kagtune is a Tcl sizing tool and the block it proves: a continuously tunable,
duty-cycled baseband all-pass phase shifter (kag_shifter) on SKY130
low-threshold devices, with its own bias cell, laid out as one tile and signed
off after extraction over corners and mismatch.

## Tools needed

ngspice, Magic, Netgen, KLayout with its Python module, xschem, tclsh 8.6 with
tcllib, Python 3, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the
project's sign-off command. Only a last line `SIGNOFF PASS` from `signoff run`
is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason.

## Commands

| command     | what it runs                                                     |
|-------------|------------------------------------------------------------------|
| `make`      | the main job, from tables to `signoff run signoff/kagtune.toml`  |
| `make test` | the tool's tests, the checks' tests, the ring check and `signoff run` |

`.ci/run` installs what it uses and runs `make test`. Other targets:

| target           | what it runs                                                         |
|------------------|----------------------------------------------------------------------|
| `make tables`    | the device tables at five corners and three temperatures, `build/tables` |
| `make sizing`    | `sizing/kag_eota.tcl`, `sizing/kag_ddcc.tcl` and `sizing/kag_bias.tcl`: sizes into the schematics, prediction, margins, bench figures |
| `make netlists`  | xschem netlists of `xschem/*.sch` into `netlist/`, and of the benches eota_ac, eota_lin, ddcc_ac, ddcc_thd and bias_tran into `benches/` |
| `make layouts`   | the Magic layouts of kag_ota, kag_eota, kag_ddcc and kag_bias under `build/layout` |
| `make check-ring`| the p-tap guard-ring check on the GDS of kag_eota and kag_ddcc       |

`sh benches/crossings.sh` runs kag_eota, and `sh benches/crossings_bias.sh`
kag_bias's bias_tran bench, at the crossings of the plan, outside CI
(`doc/crossings.md`).

The bench decks run VREF at 0.46 VDD, fed through 10 kΩ. kag_bias accepts
0.40 to 0.55 VDD; the resized kag_eota and kag_ddcc settle the level. XR
follows VREF within 5 mV at the points of the kag_bias sizing report, except
towards 0.55 VDD at the sf corners, where its offset fails that bar
(`project:vref_range` in `signoff/pending`).

kag_eota sets XR from its own divider (1.034 V at tt, section 1 of the
kag_eota sizing report); it must not be tied to kag_bias's XR.
