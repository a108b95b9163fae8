=======================================
kagtune design review findings
=======================================

1. Findings
===========

The table below lists each finding of the plan's review, its failing case, its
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
     - kag_bias step; not built (``kagtune:spec:wake``)
   * - R6
     - planted faults are not the six named
     - high
     - six ``[[fault]]`` entries, each with its part
     - faults check: Rconv halved on ``r_hi_1mhz``, nfet table for a pfet on
       ``lookup-6.1``, guard ring deleted on ``make check-ring``; the other three
       wait for their cells (``project:fault_*``)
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
     - kag_bias step; not built (``kagtune:spec:wake``)
   * - R10
     - lvt and native leakage in power-down
     - medium
     - a series nfet_01v8_lvt switch in every branch
     - every branch of kag_ota and kag_eota is cut by an nfet_01v8_lvt switch
       driven from PD; the sizing's leakage table at ff, 125 °C, 1.68 V gives
       1.12 µA for kag_eota from the tables and 1.28 µA simulated;
       kag_ddcc is cut by MS1, MS2 and MSB with its bias gates pulled to
       VSS, 0.86 µA simulated at that point (``doc/sizing_kag_ddcc.md``);
       ``kagtune:spec:ipd`` waits for the tile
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
