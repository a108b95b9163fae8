# kagtune CI budget

## 1. Measured stages

CI must end within 60 minutes on a 2-core machine, fault runs included. The
stage times below come from one run of `.ci/run` on a clean clone with an
empty HOME, pinned to two cores with `taskset -c 0,1`, on 2026-12-23 at
commit 561d1ce (kag_bias laid out, with its bias_tran rows and start-up
fault). The machine ran other jobs on its other cores at the same time. Each
stage prints its own elapsed time, and signoff prints the time of each of
its groups. The whole run took 16.6 minutes.

| stage | content | time (s) |
|---|---|---|
| install | apt packages present, tool check, KLayout module check | 3 |
| test-tool | tcltest of the tool (THD, wake and corner decks included), the device tables built from nothing at 5 corners and 3 temperatures | 106 |
| test-checks | sizing reruns and schematic compare (kag_eota, kag_ddcc, and kag_bias with its 45 points and its operating points), the four layouts, prediction checks, case runners (kag_bias's sizing refusals, bias_tran's cases and stand-in), guard-ring unit tests | 425 |
| check-ring | ring check on the GDS of kag_eota and kag_ddcc | 28 |
| signoff: drc, lvs, pex, rebuilt, lock | four cells, nine rebuilt views, side by side | 12 |
| signoff: spec | eota_ac, eota_r, eota_share, eota_lin, ddcc_ac (5 points), ddcc_thd (3 points) and bias_tran (4 points) at their rows' corners, extracted | 272 |
| signoff: faults | nfet table for a pfet, Rconv halved, the two guard rings opened, THD bins shifted, start-up device removed | 161 |
| signoff stage in all | the groups above with the layouts and rebuilt views that the make target builds first | 434 |
| total | | 996 |

The run at commit c199fc4 took 1196 s on a busier machine. A run at commit
1fa83d9, with kag_bias but before its bench integrated with gear, took
1318 s. A run at commit 561d1ce with a second CI run sharing the same two
cores for its first 20 minutes took 1674 s, which shows how far the stage
times move with the load on the machine.

## 2. One run of each bench kind

The block benches were timed once each, one thread, on the schematic netlist
of kag_eota, library load included.

| bench | analysis | time (s) |
|---|---|---|
| eota_ac | op + AC at 50 MHz and 1 MHz, 11 VC points in one deck | 3.2 |
| eota_lin | two transients of 360 ns at a 312.5 ps step | 7.3 |
| kag_eota transient | 600 ns with a 50 MHz tone, 312.5 ps step | 12.4 |
| library load alone | `.lib sky130.lib.spice tt` | 6.1 |

The library loads in 6.1 s alone and in about 7.5 s with a second run beside
it, more than the 4.3 s that the plan assumed.

The extracted kag_ddcc was timed in the ddcc_thd bench on 2026-12-22
(`signoff sim signoff/kagtune.toml ddcc_thd -j 3`, three runs side by side
on a loaded machine): each run, three extracted kag_ddcc through a 320 ns
transient with a 78.125 ps largest step, took 137 to 139 s, about 46 s a
cell. The three ddcc_thd rows' runs add about 3.5 minutes to CI on two
cores (measured in the CI run above with the rest of the spec stage).

## 3. Projection for the tile

The tile holds kag_eota, two kag_ddcc and kag_bias, about three times the
devices of kag_eota. Each run is taken as the library load plus three times
kag_eota's simulation time for the same analysis.

| bench | runs | core-seconds a run | core-seconds |
|---|---|---|---|
| ac (11 VC points, op + AC) | 45 + 30 samples | 7 + 3 × 1 = 10 | 750 |
| thd (3 VC points, 360 ns) | 45 | 7 + 3 × 1.8 = 12 | 560 |
| wake (2 VC points, enabled and waking, 600 ns each) | 45 | 7 + 3 × 2 × 6.3 = 45 | 2030 |
| pd (op, VC at both ends) | 45 | 8 | 360 |
| step (stretch, 2 steps, 600 ns) | 45 | 45 | 2030 |
| total | 255 + 45 | | 5730 |

On two cores that is 48 minutes. With the 20 minutes measured above, CI
would end about 8 minutes over the 60-minute limit.

The extracted kag_ddcc makes the thd row much dearer than that table
assumed. With 46 s of transient a kag_ddcc, the tile's thd run at one VC
point takes about 2 × 46 s for its two DDCCs plus kag_eota and kag_bias,
some 110 s, and 330 s for three VC points: 45 runs are about 15 000
core-seconds, 125 minutes on two cores for that row alone. Before the tile
lands, its thd deck must run one VC point per run where the row allows
(the window end with the widest X), settle in fewer periods, keep the
largest step at T/64 where the THD agrees with a finer step, and move the
block rows of kag_eota and kag_ddcc that the tile's rows cover out of CI's
sign-off run; the wake and step decks must run both VC points in one
transient, and the fault runs on the tile must simulate only the row they
name.

## 4. Device tables

The tt table set of the three devices was built side by side with a flow
that starts ngspice once per (L, VDS) point, with `tclsh
tool/bench/table_speed.tcl -j 2` on 2026-12-22.

| flow | runs | wall (s) | ngspice core-s | peak MB a worker |
|---|---|---|---|---|
| library load only, one deck a device | 3 | 15.0 | 22.6 | 77.1 |
| table set, tt, 27 °C, one deck a device | 3 | 18.6 | 24.3 | 77.4 |
| one ngspice run a (L, VDS) point | 198 | 714.7 | 1424.8 | 77.4 |

The table set runs 38 times faster in wall time than the per-point flow, and
within 1.32 times of the library-load floor (3 × 6.1 core-s), under the 1.5
target. Memory stays under 80 MB a worker. Those figures were taken with
the tt tables of the first issue, whose decks loaded the whole library.
The tables now load only the FET files of a corner and carry a W axis: all
45 tables build in 96.6 s of wall time on two cores, with 192 MB in the
largest process (`doc/tables.md`); the per-point comparison was not run
again on them.
