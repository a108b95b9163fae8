=======================================
kagtune design review findings
=======================================

1. Findings
===========

The table below lists each finding of the plan's review, and R35 and R36 of
the kag_bias step, with its failing case, its
severity, the fix, and the test or run that covers it. Where nothing covers a
finding yet, the row names the later step and its item in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - 255 spec runs and the faults exceed 60 min of CI on 2 cores
     - high
     - every VC point in one deck; own rows at tt and two extremes; measured budget
     - stage times printed by ``.ci/run``; ``doc/budget.md`` from one timed run of
       each bench kind of kag_eota and of the CI stages
   * - R2
     - DDCC2 lag and Cx give 1.09 dB of gain deviation
     - high
     - flatness budget in the tool
     - ``tclsh tool/kagtune flatness --theta 8.6 --cx 0 --x 0.2 5`` prints
       1.09 in ``flatness.test``, checked against an ngspice all-pass of
       controlled sources; the ddcc_ac rows ``theta*`` and ``ddcc_share*``
       (the share from the bench's own θ, X path error and Cx through
       ``checks/ddcc_share.py``, 18 cases)
   * - R3
     - phase wraps at −180°, settling resolved once a period
     - high
     - lag in (−360°, 0], unwrapped; settling from every crossing
     - measurement tests of the tile benches; not built (``kagtune:spec:range``)
   * - R4
     - the telescopic EOTA has no headroom at both crossings
     - high
     - X0, Y0 and the V-to-I as sizing outputs; pfet cascode bias from a replica
       that follows the tail current
     - ``tclsh sizing/kag_eota.tcl`` margin table at the four 1.52 V crossings;
       47 entries short of 50 mV (``project:eota_headroom``)
   * - R5
     - the wake figure passes a dead bias
     - high
     - enabled run in the same deck; a dead output fails the run
     - bias_tran prints no figure for a dead reference (an operating-point
       current under 1 µA, a current that ends under half its final value,
       or a supply current that never rises), so each of its rows fails;
       cases ``dead_op``, ``dead_end`` and ``dead_supply`` in
       ``tests/cases/bias_tran``; the deck's own ``alive_pct`` (least ratio
       of a current at the wake's end to its enabled value) fails its 98%
       rows instead; the start-up fault ``startup_removed`` (MSU of kag_bias
       removed) is caught on ``alive``; the tile's wake bench with the
       enabled run in the same deck is the tile step (``kagtune:spec:wake``)
   * - R6
     - planted faults are not the six named
     - high
     - six ``[[fault]]`` entries, each with its part
     - faults check: Rconv halved on ``r_hi_1mhz``, nfet table for a pfet on
       ``lookup-6.1``, guard ring deleted on ``make check-ring``, start-up
       device removed on kag_bias's ``alive`` row (bias_tran finds a dead
       reference: no wake figure, and ``alive_pct`` near zero); its entry on
       the tile's
       ``spec:wake`` and the other two faults wait for their cells
       (``project:fault_*``)
   * - R7
     - VREF treated as an ideal AC ground
     - high
     - Rconv returns its current to the supplies through a divider; the EOTA makes
       its own XR and takes it at gates only
     - ``eota_ac`` bench (kag_eota has no VREF port, so there is no feed to put
       10 kΩ in); the tile's benches are not built
   * - R8
     - current budget ignores temperature
     - medium
     - current at ff, 125 °C, 1.68 V, VC_hi, and at ff, −40 °C
     - ``sizing/kag_eota.tcl`` predicts kag_eota's current at VC_hi over the
       45 points: 657 µA at ff, −40 °C, 1.68 V (642 µA simulated there); with
       the plan's estimates for the two kag_ddcc the sum is 1.81 mA against
       1.8 mA before kag_bias (``project:current_budget``)
   * - R9
     - wake budgeted at tt; the MIM floats in power-down
     - medium
     - plates clamped; wake predicted at ss, −40 °C
     - ``kagtune wake`` predicts kag_bias's wake from its node capacitances,
       the XR buffer's node with its starting error included, and bias_tran
       prints it beside the simulated ``t_bias_ns`` at tt, ss −40 °C 1.52 V
       and ff 125 °C 1.68 V (``wake_err`` rows, ±25%); in power-down kag_bias
       clamps its loop nodes and ties XR and VR to VREF; the MIM's clamps,
       the cells' held nodes and the tile's predicted wake at ss −40 °C
       1.52 V, VC_lo against its wake bench are the tile step
       (``kagtune:spec:wake``)
   * - R10
     - lvt and native leakage in power-down
     - medium
     - a series nfet_01v8_lvt switch in every branch
     - every branch of kag_ota and kag_eota is cut by an nfet_01v8_lvt switch
       driven from PD; the sizing's leakage table at ff, 125 °C, 1.68 V gives
       1.12 µA for kag_eota from the tables and 1.28 µA simulated;
       kag_ddcc is cut by MS1, MS2 and MSB with its bias gates pulled to
       VSS, 0.86 µA simulated at that point (``doc/sizing_kag_ddcc.md``);
       kag_bias is cut from VDD by its header switch MH with its loop nodes
       clamped, and bias_tran's ``bias_ipd_hot`` row bounds its supply
       current with PD high to 2 µA at ff, 125 °C, 1.68 V (the same bar at
       tt and ss −40 °C 1.52 V); ``kagtune:spec:ipd`` waits for the tile
   * - R11
     - the EOTA is not resistive at 50 MHz
     - high
     - angle in the flatness budget; XR decoupled by 1 pF, since the input
       pairs' gates had made it move with X, and 100 fF at X against the
       remaining inductive angle
     - ``eota_ac`` prints ``phi_r_deg`` at every point; the ``eota_share`` rows
       hold the EOTA's share to 0.2 dB (``project:eota_angle``,
       ``kagtune:spec:eota_share*``); ``doc/crossings.md``
   * - R12
     - lookup between grid lengths is up to 25% off
     - high
     - interpolation in 1/L on grid lengths at most 1.4× apart up to 4 µm,
       with the kit's model jumps held as grid points; a W axis on the kit's
       W bins
     - 136 mid-length cases against a direct ``.op`` (``lookup-7.*``): worst
       ID error from 33.4% to 4.35%, gds from 39.0% to 8.33%, none past its
       bar (``doc/tables.md``); ``lookup-5.1`` passes
   * - R13
     - an angle bar per VC point does not bound the deviation
     - medium
     - the deviation itself is the budget
     - ``tool/tests/flatness.test``: the review's case (θ = 3°, Cx = 30 fF,
       φ_R of +2° at x = 0.2 and −2° at x = 1.35) gives 1.02 dB
   * - R14
     - ±2° on φ_R is out of reach at high x
     - high
     - the EOTA's own row is its share of the deviation
     - ``eota_share`` rows at tt and two extremes (0.2 dB); ``flatness.test``
       holds the review's C_E = 25 fF case at 0.22 dB
   * - R15
     - THD shares of −34 dB do not add up to −26 dB
     - high
     - shares referred to OUT; EOTA ≤ −36 dB at X
     - ``eota_lin`` rows ``thd_lo`` and ``thd_hi``: −15.4 and −20.7 dB at tt
       extracted, missed (``kagtune:spec:thd_lo*``, ``thd_hi*``); ``ddcc_thd``
       rows at DDCC1's real levels, X at both window ends, and DDCC2 at its
       output: −10.1 to −16.9 dB at tt and ff 125 °C, missed
       (``doc/ddcc_linearity.md``); ``tool/kagtune thd`` with its known
       answers and the ngspice ``fourier`` comparison; the sum at OUT in
       ``thd_out_lo_db`` and ``thd_out_hi_db`` (finding R22)
   * - R16
     - a gain error between the all-pass paths
     - medium
     - \|ε\| ≤ 0.5% per path
     - ``flatness.test`` takes ε (the review's 0.79, 1.13 and 1.56 dB); the
       ddcc_ac rows ``gain_err_*`` at tt and the two headroom crossings,
       missed (``kagtune:spec:gain_err_*``, finding R20)
   * - R17
     - the EOTA's linear range falls with its tail current: at VC_lo each tail
       device carries 6 µA and OTA1's degenerated pair takes ±216 mV at X, so
       the current into X compresses to half (−14.4 dB THD at tt)
     - high
     - not fixed in this step; an attenuated, level-shifted OTA1 input (section
       2 of the plan) or a larger degeneration with more current at VC_lo goes
       back to review
     - ``eota_lin`` rows (``kagtune:spec:thd_*``); cause and five attempts in
       ``doc/eota_linearity.md``
   * - R18
     - kag_ddcc brings out its inverting input as FB so that its bench can
       open the loop at AC; a tile that leaves FB unconnected has no feedback
     - medium
     - kag_shifter ties FB to OUT in its schematic, and LVS of the tile holds
       it there
     - tile step; not built (``project:ddcc_fb_port``)
   * - R19
     - kag_ddcc's input pairs carry their bodies on their common sources, so
       the 0.2 V level difference of DDCC1 does not move gm; on the shared
       substrate that shorts the pairs' sources to VSS
     - high
     - an isolated p-well for each pair, both in one deep n-well with an
       n-well bar between them and p-taps on SA and SB
     - LVS of kag_ddcc in ``signoff run`` (M1 to M4 with their bodies on SA
       and SB); the ring check on its GDS
   * - R20
     - DDCC1's pair A sits at VDD/2 − 125 mV and pair B at X0 + 235 mV, and
       DDCC2's pair A follows OUT to VDD/2 ± 250 mV; an nfet_01v8_lvt pair
       needs 0.64 V of VGS at ss, −40 °C (the tool's tables), so pair A's
       tail has no headroom at the low end, and a native nfet_03v3_nvt pair
       (VGS −0.30 V at ff, 125 °C in a direct ngspice sweep, scratch deck)
       puts its source 0.3 V above its gate at the high end, where a mirror load at 1.52 V leaves it no VDS; two device
       types would not hold the pairs' gm ratio to 0.5%
     - high
     - not fixed in this step; no single pair type closes both ends at both
       headroom crossings with a mirror load, even with X0 at VDD/2; matched
       level-shifting followers at the four inputs, or a folded load, go
       back to review
     - headroom budget and simulated margins of ``sizing/kag_ddcc.tcl``
       (``doc/sizing_kag_ddcc.md``, ``project:ddcc_headroom``); the X path
       rows ``gain_err_v2*``
   * - R21
     - the lead CF (V3 into the mirror's diode node) that holds DDCC2's lag
       also loads DDCC1's mirror, whose pole the X path passes and the IN
       path does not, and puts a zero in DDCC1's V3 path
     - medium
     - kept: V3 carries XR in DDCC1, which holds no signal, so the V3 path
       has its own row and stays out of the flatness share; the X path
       error at 50 MHz is measured and listed; a port on the mirror node
       would let the tile place CF at DDCC2 alone (1.2 to 2.8% X path error
       at 50 MHz without CF against 2.3 to 5.2% with it, schematic)
     - ddcc_ac rows ``theta*``, ``gain_err_v2*``, ``gain_err_v3*``;
       ``tests/cases/ddcc_share/v3_left_out``
   * - R22
     - R15's shares, referred to OUT, do not sum to −30 dB: DDCC2 at −44 dB
       of its 250 mV reaches OUT whole against 125 mV (−38.0 dB there),
       DDCC1 adds −40 dB and the EOTA's −36 dB of X adds −36 dB at the low
       window end (X 125 mV) but −30.5 dB at the high end (X 235 mV): in
       phase −28.3 dB and −25.6 dB, the latter past the −26 dB row
     - high
     - not fixed in this step: the shares go back to review; the tool sums
       them at each window end and prints the sum
     - ``tool/kagtune thd_sum`` and its tests; the ``ddcc_thd`` post script
       prints ``thd_out_lo_db`` and ``thd_out_hi_db``
   * - R23
     - tuning by tail current shrinks the EOTA's linear range with R: at
       VC_lo each tail carried 6.4 µA, so the pairs handled about 108 mV
       against 216 mV at X (−14 to −21 dB THD of the current into X)
     - high
     - fixed tails; VC steers OTA1's output current through split native
       cascodes; OTA1's native pair behind a level-shifting divider of
       gain 0.44
     - the ``eota_thd`` rows at both window ends, in the kag_eota redesign
       step (not built); ``kagtune:spec:thd_lo*`` and ``kagtune:spec:thd_hi*``
       stand for them today
   * - R24
     - the first conveyor had neither linear range nor loop gain at 50 MHz:
       40 µm lvt pairs switched at ±70 mV, pair A's tail had no headroom at
       1.52 V, and a study conveyor at 0.36 mA had a loop gain of 4 to 5 at
       50 MHz and −18 dB at ss, −40 °C from its class-A output
     - high
     - native pairs at L = 0.9 µm, a folded cascode load, a push-pull output
       and replica cascode bias
     - the ``ddcc_thd`` rows with both conveyors at OUT and R ideal at every
       corner run, in the kag_ddcc redesign step (not built);
       ``kagtune:spec:thd_ddcc2*``, ``kagtune:spec:thd_ddcc1_*``,
       ``project:ddcc_linearity`` and ``project:ddcc_headroom`` stand for
       them today
   * - R25
     - one DC level for IN, OUT, X0 and XR: the EOTA study closed at
       X0 = 0.55·VDD and failed at 0.40·VDD (−26.7 dB at tt), the conveyor
       study closed at 0.40·VDD, and an offset of X0 from VREF sits on both of
       DDCC1's pairs
     - high
     - X0 = XR = VREF with DDCC1 paired (V1, V2), (V3, FB), each pair
       ±125 mV; one VREF for both cells, no level shift between them
     - ``sizing/kag_bias.tcl`` refuses a VREF outside 0.40 to 0.55·VDD (a case
       in ``tests/sizing_bias``), and bias_tran runs at 0.46·VDD; its sizing
       report's offset table runs XR and VR at both ends of that range at the
       four 1.52 V crossings and ff 125 °C 1.68 V, and misses at 0.55·VDD,
       sf −40 °C 1.52 V (``project:vref_range``); the level itself is settled
       with the resized kag_eota in the kag_eota redesign step, in both
       cells' sizing at the 1.52 V crossings and the offset row of R29
   * - R26
     - the EOTA's inductive angle cancels DDCC2's lag: with θ = φ_R = 7° the
       deviation over x = 0.35 to 2.9 is 0.11 dB, against 0.56 dB for θ alone
       and 0.41 dB for φ_R alone; θ ≤ 3° needs about 1 GHz of unity gain,
       which the study did not reach within 0.55 mA (θ = 5.0 to 7.5°)
     - high
     - the flatness budget adds θ(VC) and φ_R(VC) with their signs at the
       same corner, bounds the deviation at 0.85 dB and \|φ_R − θ\| at 3°
       at every VC point; it replaces the separate shares of R2, R13 and R14
     - the flatness test with signed angle files at one corner
       (θ = φ_R = 7°, 0.11 dB, against an ngspice all-pass of controlled
       sources), in the kag_eota redesign step with θ from the kag_ddcc
       redesign step, and the tile's ac rows (not built); the separate
       shares stand today (``kagtune:spec:eota_share*``,
       ``kagtune:spec:ddcc_share*``, ``project:eota_angle``,
       ``project:ddcc_theta``)
   * - R27
     - constant bias currents lose gm at 125 °C: the native pair's gm fell
       from 371 to 285 µS at ff, 125 °C, DDCC2's unity gain from 511 to
       360 MHz, and the EOTA's angle rose to +10 to +15°; an lvt pfet at
       L = 0.35 µm cannot bias a wide-swing mirror's cascode there (EOTA
       −24.1 dB at fs, 125 °C)
     - high
     - kag_bias is a constant-gm beta multiplier of lvt devices on a high_po
       resistor, built before the cells are resized; pfets that set a
       cascode bias use L ≥ 0.7 µm
     - the kag_bias sizing report (section on reference currents at the 45
       points) gives gm of the reference device MN1 and both currents at
       every point from the tables (gm 0.83 to 1.23 of tt), and compares
       the tables' currents with ngspice at tt and both 1.52 V crossings
       (bar 15%); bias_tran's ``ib``, ``ibt1`` and ``ibt2``
       rows at tt, ss −40 °C 1.52 V and ff 125 °C 1.68 V; the cells' rows at
       fs and ff, 125 °C are the kag_eota and kag_ddcc redesign steps, and
       the tile's current row is the tile step (``project:current_budget``,
       ``kagtune:spec:idd``)
   * - R28
     - the steering slope falls with temperature: the fixed window that
       keeps 66° at fs, 125 °C spans 98° at tt, and the wider window raises
       the conveyor's share to 0.37 dB (0.21 dB over 1.8 to 5.5 kΩ)
     - medium
     - the range budget at the hot corners sets the window; the deviation
       is computed over each corner's own window
     - the ``eota_ac`` range at the corner runs, in the kag_eota redesign
       step (not built), whose R rows run at tt only today
       (``project:eota_extremes``); the tile's ac rows in the tile step
       (``kagtune:spec:range``, ``kagtune:spec:gain_dev``)
   * - R29
     - the EOTA's DC offset moves OUT and unbalances DDCC1: X sat −73 mV
       (ff, 125 °C) to +148 mV (sf, −40 °C) from XR in the study
     - medium
     - \|X0 − XR\| ≤ 20 mV, a row of the EOTA's own
     - bias_tran's ``xr_offset`` and ``vr_offset`` rows hold kag_bias's XR
       and VR within 5 mV of the VREF pin at tt, ss −40 °C 1.52 V and
       ff 125 °C 1.68 V; ``x_offset_mv`` of ``eota_ac`` at the corner runs
       is the kag_eota redesign step, not built
   * - R30
     - R15's shares sum in phase to −25.6 dB at the high window end (R22),
       and the EOTA's share at OUT lies 6 to 10 dB below the THD of its
       current, which ``eota_lin`` measured
     - high
     - each share measured at OUT in the all-pass with the other block
       ideal: both conveyors ≤ −36 dB and the EOTA ≤ −36 dB at every corner
       run, their in-phase sum ≤ −30 dB; it replaces R15's shares
     - the ``eota_thd`` and ``ddcc_thd`` rows at OUT, in the kag_eota and
       kag_ddcc redesign steps, and the tile's thd row (not built);
       ``project:thd_budget`` and ``kagtune:spec:thd`` stand for them today
   * - R31
     - the current budget took constant-current figures: a plain lvt beta
       multiplier gives 1.51× its tt current at ff, 125 °C, 1.68 V, where
       the study cells draw 2.08 mA before kag_bias, past the 1.8 mA budget
       and the 2 mA row
     - high
     - only the pairs whose gm sets θ and φ_R take the constant-gm current;
       output stages, replicas and cascode biases take a nearly flat second
       current; the budget is summed on the reference's own currents
     - kag_bias gives IB, IBT1 and IBT2 of the constant-gm kind and CB1 and
       CB2 of the flat kind (VGS over R on xhigh poly); its sizing report
       gives both at the 45 points (0.69 to 1.52 and 0.70 to 1.37 of tt) with
       the ngspice comparison, and bias_tran's current rows and
       ``bias_idd`` (250 µA) run at tt, ss −40 °C 1.52 V and ff 125 °C
       1.68 V; the cells' current rows on these currents and the tile's
       current row are later steps (``project:current_budget``,
       ``kagtune:spec:idd``)
   * - R32
     - the conveyor's cold-corner THD falls with the constant-gm current: at
       0.70× of tt the study conveyors give −30.4 / −32.1 dB at OUT at sf
       and −31.4 / −32.8 dB at ss, −40 °C (HD3), against −36 dB
     - high
     - each pair degenerated between split tails by the bias resistor's
       poly; the linearity budget run at ss and sf, −40 °C on the
       reference's own currents
     - the ``ddcc_thd`` rows at sf, −40 °C, 1.52 V, in the kag_ddcc redesign
       step (not built), on the constant-gm current of 0.69 of tt that the
       kag_bias sizing report gives there; ``kagtune:spec:thd_ddcc2*``,
       ``kagtune:spec:thd_ddcc1_*`` and ``project:ddcc_linearity`` stand for
       them today
   * - R33
     - at the cold high-R end the EOTA's angle turns capacitive: at sf,
       −40 °C, 1.52 V, VC_hi and 7 µA, R reaches 15.97 kΩ with φ_R = −1.6°
       against θ = 5.71°, and the deviation is 1.02 dB with Cx = 15 fF
     - medium
     - a minimum share of OTA1's current always reaches Y, bounding R at the
       cold corners; ss and sf, −40 °C at VC_hi are the flatness budget's
       first worst points
     - ``eota_ac`` at sf, −40 °C and the flatness rows with signed angles,
       in the kag_eota redesign step (not built); ``kagtune:spec:eota_share*``
       and ``project:eota_angle`` stand for them today
   * - R34
     - the cells' own slow nodes take 260 to 370 ns to wake at ss, −40 °C,
       1.52 V (the EOTA's YR and divider tap, the conveyor's output pfet
       gate behind 174 kΩ), so any bias over 130 ns breaks the 500 ns row
     - high
     - every slow node held at its operating level in power-down; the wake
       prediction takes every large-RC node with its starting error; bias
       ≤ 200 ns
     - bias_tran's ``t_bias`` rows (200 ns) at tt, ss −40 °C 1.52 V and
       ff 125 °C 1.68 V, with the prediction of ``kagtune wake`` printed
       beside them; the cells' held slow nodes are the kag_eota and kag_ddcc
       redesign steps, and the tile's wake rows, checked against the tool's
       prediction for the tile, are the tile step (``kagtune:spec:wake``)
   * - R35
     - VREF is a gates-only input, yet in power-down kag_bias ties XR and VR
       to the VREF pin through transmission gates, so that the decoupled
       nodes wake at their level; the pin then carries the gates' charge
       and any load left on XR through the client's 10 kΩ
     - low
     - no DC path in either state: the EOTA's divider on XR is cut by its
       own PD switch, as in the study cell and the bench's 174 kΩ stand-in,
       and the gates open as PD falls, before the buffers draw any current
     - bias_tran's ``t_bias`` and offset rows with VREF through 10 kΩ; the
       pin's own excursion at PD's edges is written to ``bias_tran_v.txt``
       but no row bounds it yet (``project:vref_kick``)
   * - R36
     - the trapezoidal rule let kag_bias's output currents creep by 2.4% over
       600 ns at ff, −40 °C, 1.68 V with every node voltage still to six
       digits, which read as a 236 to 256 ns wake against 200 ns
     - medium
     - bias_tran integrates with gear, under which the same deck shows no
       creep; the wider header tried first was taken back
     - the rows ``t_bias_fast_cold`` and ``wake_err_fast_cold`` at that
       point, kept from the crossings run (``doc/crossings.md``, section 4)


2. Cases of the second review
=============================

The three cases below came from a second reading of the plan. Each holds for
the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Case
     - Failing case
     - State
   * - 1
     - a tuning curve that folds back inside the window passes the range row
     - the ``eota_ac`` bench voids its run unless R falls at every one of its 11
       VC points (``checks/monotone.py``, 18 cases in ``tests/cases/eota``); at
       every crossing the curve keeps one sense (``doc/crossings.md``); the
       tile's ac bench is not built (``project:monotone_range``)
   * - 2
     - DDCC1's pairs are unbalanced at DC once X0 differs from VREF
     - kag_ddcc pairs (V1, FB) and (V3, V2) with FB tied to OUT, and
       ``ddcc_thd`` runs DDCC1 at its real levels with X at both window
       ends; its THD rows miss by 24 to 38 dB, from pair A's headroom and
       the pairs' linear range (findings R20 and R22, ``doc/ddcc_linearity.md``)
   * - 3
     - VC's input current is hidden by an ideal source
     - VC drives only the gate of the V-to-I device in kag_eota; the row on VC
       current with PD low and high is not written (``project:vc_current``)
