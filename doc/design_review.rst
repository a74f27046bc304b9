=============================
Indigo-vref design review
=============================

1. Scope
========

The plan was reviewed before design work by reviewers who worked concrete
cases through it and recomputed its budgets (findings DR1 to DR16). A second
reading of the plan added R1 and R2. The first circuit was then reviewed from
its netlists and benches at the three corners of that time and at 40
crossings of the specification's ranges (findings RV1 to RV15, section 4).
Each row gives the failing case, its severity, the fix or the reason for none,
and the test or run that covers it. "Runs" means that the test is part of
``make test`` today. "Pending" means that the test is not built yet, and the
item stands in signoff/pending.

Unless a row names another run, figures come from the whole ``signoff run
signoff/indigo_vref.toml`` of ``make test`` named in the README (section 2),
with vref_core and vref_mirror extracted and the other blocks on their
schematics. ``make ladder``, ``make crossings`` and ``make mismatch-200`` are
run outside CI and recorded where they are cited.

2. Changes to the plan made during design
=========================================

The design departs from the plan in the places below, each reviewed against
the cases of sections 3 and 4.

* Each array unit is nine npn13G2 instances, 81 in all, not four (R2).
* The start-up senses node A with one unit of npn13G2 feeding a PMOS mirror,
  not with an NMOS, so its trip tracks node A over process and temperature.
  It drives a new port HOLDB of vref_startup and vref_amp, which holds the
  amplifier's second stage off while the start-up is active (R1).
* The amplifier is built of an NMOS unit of 32/8 um for the bias, the tail
  (one unit) and the sink (four units), and of 4/4 um PMOS units for the
  second stage (eight units). The input pair is 120/6 um and the load
  16/16 um, at the second stage's W/L (RV1, RV2, RV19, DR17).
* The amplifier's bias is a self-biased loop with an NMOS cascode and a
  start-up of its own, in place of the plan's rhigh from VDD (RV18, DR18).
* Every mirror unit has 30 kOhm of rppd in its source (RV19, RV20). The
  output leg reaches VREF through a 2.6 kOhm rppd, and vref_mirror has a VSS
  port for it (DR14, RV10).
* The start-up's release node drives two inverters, so HOLDB is rail to rail
  (RV3), and the nulling resistor sits on the output side of Cc, so every
  amplifier node has a DC path at zero supply.
* R0, R1A and R1B are equal rppd units (5, 39 and 39 units of 1 x 28.29 um,
  taps 23 units above ground), set from ip/design_point.toml (RV9). R1 is
  drawn at 1.017 of its zero-slope value.
* The enable mode lives in the blocks that are not drawn. vref_amp gains EN:
  a short switch at the common source of its NB-gated NMOS, a pull-down on
  NB and pull-ups on PB, BS and PG. vref_startup gains EN and the tap of
  node A for its supply check, and loses the injection device and its PG
  port (RV21, RV22, DR19).
* While HOLDB is low the amplifier's second stage is parked and PG is
  precharged by the sink's current through a replica of one mirror unit,
  in place of the plan's injection into PG with the second stage off (DR19).
* Every transient from zero starts with uic, so no operating point is solved
  with the supply at 0 V. The small-signal and noise benches reach their
  state by a 1 ms transient from zero and then solve an operating point
  seeded from it (RV11, RV15, RV16).

3. Findings
===========

The table below lists every finding and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - DR1
     - Each npn13G2 instance's area has 10 % sigma whatever Nx is. Nine
       single instances give about 2.4 % sigma on VREF before trim.
     - serious
     - Parallel instances per unit, now nine (R2). No mm_ok=0.
     - vref_trimmed over 20 samples at four corners (runs, worst 0.90 %).
       ``make mismatch-200``: worst 1.02 % and 1.17 %, mean 0.40 % and
       0.43 %, sigma 0.17 % and 0.20 % at typ_1p20V_27C and fs_1p08V_125C
       (section 5).
   * - DR2
     - Cc of 2 pF puts the loop's unity-gain frequency above the PG pole,
       with 30 deg or less of phase margin.
     - serious
     - Cc, now about 5.4 pF, with a 30 kOhm nulling resistor. Unity-gain
       frequency 114 to 218 kHz (section 8).
     - phase_margin at five corners, Tian's method at PG (runs, least
       66.2 deg), and ``make crossings`` (doc/crossings.rst).
   * - DR3
     - An amplifier biased from the mirror closes a positive loop and can
       latch with PG pulled low.
     - serious
     - Own bias, never gated by PG: first an rhigh resistor from VDD, now a
       self-biased loop with a start-up of its own (DR18).
     - startup bench runs with PG, and with the bias node, held at 0 V at
       full supply, then released (runs, startup_state over 20 samples at
       five corners).
   * - DR4
     - Core nodes at 0.76 V cold leave no VDS for a pair fed directly.
     - serious
     - Pair on the R1 taps at 0.6 of the node voltage.
     - vref bench prints the saturation margin of every device of the
       signal path, each bounded by a goal (runs, least 52 mV, mirror leg A
       at fs_1p08V_m40C), and ``make crossings``.
   * - DR5
     - An off trim switch at 125 C leaks and lowers R3 only when hot.
     - serious
     - 2.5 kOhm of base segment below the switches, so off switches sit at
       negative VGS, sized against the gate current of RV4.
     - ladder bench at five corners with goals on leakage and gate current
       (runs, leakage 0.037 % at the fast corner), and the model bench at
       codes 0, 8, 16, 24 and 31 from -40 to 125 C (runs, within 0.42 mV of
       the transistors).
   * - DR6
     - The amplifier's offset creates a low-current equilibrium below which
       a release leaves VREF stuck near 0.28 V.
     - serious
     - The npn sense trips below the running node A at every corner, far
       above the equilibrium, and the hold (R1) keeps the amplifier from
       opposing the start. While held, the amplifier's own sink pulls PG low.
     - startup_state over 20 samples at five corners (runs, end values
       0.483 to 0.517 V), and the trim bench reaching every point by a
       transient from zero (runs).
   * - DR7
     - An open-emitter fault in the array is hidden once the core is drawn.
     - serious
     - The circuit fault that moves a model figure is the amplifier's
       first-stage load drawn 2:1.
     - fault_amp_load fails vref_untrimmed_typ, and fault_amp_load_model
       moves the model's fitted offset to 22.3 to 22.9 mV, past the bounds
       of the row model_offset, which its goal shares (runs).
   * - DR8
     - The accuracy table missed the drift of mirror mismatch and the larger
       steps at a carry.
     - serious
     - Budget re-summed at 3 sigma.
     - vref_trimmed and the 1 % stretch row (runs, worst 0.90 %, so the
       stretch row is met at every corner).
   * - DR9
     - R1/R0 from a textbook slope gives 280 ppm/C.
     - serious
     - Sizes from the derivation on the kit's model, with R1 then drawn at
       1.017 of its zero-slope value for the circuit's own slope (RV2).
     - derivation and tempco at five corners (runs, tempco 6.0 to
       15.7 ppm/C).
   * - DR10
     - Leaving out the Early terms and TNF costs 3 to 4 mV.
     - minor
     - The derivation follows the kit's VBIC equations with those terms.
     - derivation at five corners (runs, at most 0.00002 mV) and its
       synthetic-diode tests (runs).
   * - DR11
     - The output leg's VDS differs from the core legs' by VA - VREF, a slope
       that the trim cannot remove.
     - minor
     - Long L on the mirror, and a 12 kOhm resistor in series with the
       output leg that lifts its drain towards node A. R1 is set on the
       circuit to cancel the remaining slope.
     - tempco (runs), and model_agreement, whose model carries the output
       leg's VDS slope with its temperature and supply terms (runs, at most
       0.42 mV).
   * - DR12
     - Drawing the core would remove every route load in the top.
     - minor
     - Route loads between blocks stay in the top. Nets between two drawn
       blocks (A, B) keep their loads too, because the route between the
       two layouts is not drawn.
     - phase_margin and psrr with vref_core and vref_mirror extracted
       (runs).
   * - DR13
     - With code 16 as the nominal point the ladder is off-centre.
     - minor
     - Ladder centred at code 15.5.
     - vref_untrimmed_corners, and the trim tests at codes 0 and 31 (runs).
   * - DR14
     - PSRR at 1 kHz is set by the output leg's conductance, near 43 to
       48 dB.
     - minor
     - Long L alone gave 36.4 dB at the slow corner. A resistor in series
       with the output leg, now 12 kOhm (RV10), brings its VDS close to the
       core legs'.
     - psrr_1k at five corners from a 1 kHz ripple transient (runs,
       43.5 dB at the least).
   * - DR15
     - The start-up pull-up carries 1.85 uA at the fast corner.
     - minor
     - The pull-up is replaced by the sense mirror and a 1 MOhm pull-down.
     - supply_current at typical (runs, 26.5 uA), startup_state at five
       corners (runs).
   * - DR16
     - A settling time measured against the final value reads near zero when
       the circuit never starts.
     - minor
     - settle_us is printed only when the final value lies inside 0.480 to
       0.525 V.
     - startup bench (runs), and the fault fault_startup_hold, which must
       fail startup_time (runs).
   * - R1
     - With an amplifier offset that raises PG and nodes A and B left near
       0.4 V by a supply dip, a few uA of injection cannot overrule the
       amplifier's second stage, and no start-up run began there.
     - serious
     - HOLDB holds the second stage off while the start-up is active.
     - startup bench runs that hold PG at VDD with A and B forced to 0.2,
       0.3, 0.4, 0.5 and 0.6 V, then release, and print the end value
       farthest from 0.5025 V (runs, 20 samples at five corners).
   * - R2
     - The 3-sigma budget carried array mismatch at its 1-sigma value
       (0.35 % for 1.09 %), so the sum was 2.34 %, over 2 %.
     - serious
     - Nine instances a unit, which lowers the term to 0.73 % and the sum to
       1.98 %.
     - vref_trimmed over 20 samples at four corners (runs, worst 0.90 %).

4. Review of the first circuit
==============================

The table below lists the findings on the first circuit and their cover. The
crossing runs of RV1, RV5, RV10 and RV14 are repeated on the present design
by ``make crossings``, whose table is doc/crossings.rst (vref_core and
vref_mirror extracted, other blocks schematic, nominal sample). At all 40
crossings every row of the specification is met, every saturation margin is
positive (least 51 mV), phase margin is 66.2 deg or more, PSRR at 1 kHz
42.6 dB or more, and every start-up settles within 27.7 us of the start of
its ramp. The goals of RV18 on supply rejection and the line regulation are
missed there as at the five corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - RV1
     - MOS fs with bcs passives at 1.08 V and 125 C: the input device on tap
       B at VDS 99 mV against VDSAT 144 mV, trimmed error 1.91 to 3.30 %
       over 20 samples.
     - serious
     - Corners fs_1p08V_125C and fs_1p08V_m40C in the limits. A 4/4 um
       load, an 80/4 um pair and N1 held at ND (doc/failures.rst note 11).
     - Every row at the five corners (runs). Pair margin 108 mV at
       fs_1p08V_125C, vref_trimmed there 0.19 to 0.89 % over 20 samples.
   * - RV2
     - The sink ran 6 to 8 times the bias, N1 sat about 100 mV below ND, and
       the offset of 3.4 to 8.4 mV was hidden by R3 and an R1 scale of 0.96.
     - serious
     - Bias, tail and sink are copies of one 32/8 um unit, and the second
       stage eight copies of the 4/4 um load. R3 and the R1 scale set again
       (note 16).
     - vref prints offset_mv, bounded by a goal of 1 mV (runs, 0.24 to
       0.74 mV at the five corners).
   * - RV3
     - HOLDB rested 75 mV below VDD at the fast corner, and the hold PMOS
       leaked 7.3 nA into N1 (-0.36 % at 125 C).
     - serious
     - HOLDB driven rail to rail by an inverter pair, hold device 2/4 um
       (note 13).
     - vref prints holdb_mv, bounded by a goal of 5 mV (runs, at most
       0.005 mV).
   * - RV4
     - At ff, bcs, 125 C, 1.32 V the switches' gate current reached 0.244 %
       of VREF and the steps ran from 0.342 to 0.522 %.
     - serious
     - 40/0.13 um switches and 2.5 kOhm below them, segments drawn again
       (notes 15 and 24).
     - ladder bench at five corners with goals on the steps (0.33 to
       0.45 %), Ron (10 % of an LSB), gate current and leakage (0.1 %) (runs).
       ``make ladder`` (vref_trim schematic) at this design: steps 0.375 to
       0.402 %, gate current
       0.043 % and leakage 0.037 % at ff 125 C 1.32 V, Ron 19.5 Ohm (6.7 %
       of an LSB) at ss -40 C 1.08 V.
   * - RV5
     - PSRR falls to 5 to 12 dB near 200 kHz, where the loop has run out of
       gain and Cbyp does not yet hold PG.
     - minor
     - Reported with its frequency. Improving it is later work.
     - psrr prints psrr_worst_db and psrr_worst_hz from 10 Hz to 100 MHz
       (runs, 15.1 to 18.3 dB at 158 to 282 kHz at the five corners).
   * - RV6
     - Saturation margins were printed but judged by nothing, and the second
       stage, sink and second output leg were left out.
     - minor
     - Every device of the signal path prints its margin from net voltages,
       with its threshold from a replica device at the same nets.
     - Eight margins, each with a goal of 0 or more (runs, least 52 mV).
   * - RV7
     - The start-up ramps ran with the forcing switches attached, and settling
       was measured against the run's own final value.
     - serious
     - The startup bench runs two decks: ramps with nothing attached, and
       the held and forced runs. Settling counts against the value at the
       end of the 10 us ramp run, 310 us after the ramp.
     - startup_time and startup_state over 20 samples at five corners
       (runs, settling at most 8.5 us). The fault fault_startup_hold (runs).
   * - RV8
     - .ci/run failed where the system python3 comes first on PATH (PEP 668).
     - minor
     - The tests run in a virtual environment under build/ that the
       Makefile makes.
     - .ci/run on a clean clone (runs).
   * - RV9
     - The design point lived in the Makefile, the derivation and the
       netlist, with three values of the diode current.
     - minor
     - ip/design_point.toml, read by the derivation, its bench, the netlist
       writer, the layout script and the tests.
     - test_derivation holds ip/vref_core.spice to the derived segments
       (runs).
   * - RV10
     - PSRR at 1 kHz missed 40 dB at 1.08 V and 125 C with bcs passives
       (7.3 dB at fs), and the 32 kOhm lift left the output PMOS at VDS
       0.33 V.
     - serious
     - The amplifier repairs of RV1 and RV2, and 12 kOhm in series with the
       output leg (note 14).
     - psrr_1k at five corners (runs, 43.5 dB at slow_1p08V_m40C, the
       least), output-leg margin 189 mV at fs_1p08V_125C.
   * - RV11
     - Where the operating point fell back to a transient, the AC figure
       was wrong (18.4 dB read, 39.8 dB by a ripple transient).
     - serious
     - A 1 kHz ripple transient from zero is printed beside the AC figure
       and judged. VREF at the operating point is printed.
     - psrr at five corners (runs). The AC now follows an operating point
       seeded from the running state and agrees with the ripple within
       0.04 dB (RV16, note 39).
   * - RV12
     - The DC temperature sweep followed a state that is no equilibrium
       (1910 ppm/C read, 155 ppm/C true, at fs bcs 1.08 V).
     - serious
     - Each of 13 temperatures starts from zero with its own supply ramp,
       and every point must settle.
     - tempco at five corners (runs, 6.0 to 15.7 ppm/C).
   * - RV13
     - The sense npn saturated at fs bcs 1.08 V, against its comment.
     - minor
     - Mirror PMOS 8/4 um for collector headroom. Cold at 1.08 V the
       collector still falls up to 0.15 V below the base, which does not
       forward the junction, and the comment budgets the base current.
     - vref at the fs corners (runs).
   * - RV14
     - The tail was 34 mV short of the 50 mV rule at ss bcs 1.32 V 125 C,
       and start-up time was judged on the nominal sample only.
     - minor
     - Tail margin judged by a goal. The limits judge startup_time over the
       20 samples of startup_state.
     - vref goals (runs), ``make crossings`` (least margin 51 mV, at ss bcs
       1.08 V -40 C, of the 40 crossings), startup_time over 20 samples
       (runs).
   * - RV15
     - Small-signal benches fell back to ngspice's transient operating point
       at most corners, in a state of luck, and nothing judged VREF there.
     - serious
     - The operating point is a 1 ms transient from zero with the supply at
       its full value, the same at every corner (note 20). VREF there is
       bounded by a goal.
     - psrr and stability at five corners with goals on VREF at the
       operating point (runs, 0.4983 to 0.5036 V). The operating point is
       now seeded from the transient and solved again (RV16).

5. Trimmed error over 200 samples
=================================

``make mismatch-200`` ran the trim bench on 200 fixed-seed mismatch samples at
two corners, with vref_core and vref_mirror extracted, on the circuit of
commit 2b66dee (run from 23:16 on 2026-12-25 to 00:24 on 2026-12-26; the
commits of that time change no block, no trim bench and no model card). The
table below gives the worst, mean and sigma (n - 1) of the trimmed error
against 0.500 V over -40 to 125 C and 1.08 to 1.32 V, the count above the
goal of 0.75 %, and the worst difference between the predicted and the
measured worst error. The figures of the earlier circuit (commit d9dbcd7)
follow in brackets.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Worst
     - Mean
     - Sigma
     - Above 0.75 %
     - Prediction less measurement
   * - typ_1p20V_27C
     - 200
     - 1.024 % (0.846 %)
     - 0.403 % (0.395 %)
     - 0.170 % (0.174 %)
     - 6
     - -0.83 to 0.03 %
   * - fs_1p08V_125C
     - 200
     - 1.165 % (1.179 %)
     - 0.431 % (0.422 %)
     - 0.195 % (0.201 %)
     - 15
     - -0.98 to 0.03 %

Every sample meets the 2 % row. One sample at each corner misses the 1 %
stretch row, and the goal of 0.75 % over 200 samples is missed at both
(doc/failures.rst note 41). The mean plus three sigma is 0.91 % and 1.02 %,
inside the 1.60 % of the accuracy budget. The resizing of the mirror and the
amplifier left the trimmed spread where it was, because the trimmed error is
led by the core array's PTAT slope (section 9). The prediction reads low by
the sample's own mismatch slope, most for the samples with the largest
error.

6. Review of the specified reference
====================================

The reference that met every row of the specification (commit 7f99941) was
reviewed beyond what CI runs. The table below lists the findings and their
cover. Figures of the present design come from the named bench in the
clean-clone run at commit 297287e (nominal sample unless a row gives samples,
vref_core and vref_mirror extracted), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - RV16
     - AC after ngspice's transient operating point read 10 dB low at
       100 Hz at typ and 25 dB high at slow_1p08V_m40C.
     - serious
     - psrr, stability and noise solve a seeded DC operating point from the
       running state before ac or noise (notes 39 and 40).
     - psrr prints the AC and the ripple transient at 1 kHz and at the
       worst frequency, each pair bounded by a goal of 1 dB (runs, gaps at
       most 0.038 and 0.003 dB). ``make psrr-100hz``: gaps at most
       0.037 dB at the five corners. Phase margin and curves redrawn.
   * - RV17
     - ``make run`` failed on a fresh clone for want of the extraction.
     - serious
     - ``make run`` builds the layouts, the extraction and the model.
     - .ci/run runs ``make run`` on its clean checkout before
       ``make test`` (runs).
   * - RV18
     - Supply rejection fell to 15.1 to 18.4 dB near 200 kHz, with the
       amplifier biased from VDD by rhigh.
     - serious
     - Self-biased cascoded bias (1.7 %/V), degenerated mirror legs,
       Cc 5.4 pF (notes 34 to 36).
     - psrr at five corners with goals (runs). Worst 26.98 to 31.27 dB at
       126 to 224 kHz, DC 44.0 to 60.85 dB, 1 kHz 43.51 to 59.75 dB. The
       goals of 40 and 60 dB are missed and stand in signoff/pending.
   * - RV19
     - Output noise was never measured: 1.32 uV/rtHz at 1 kHz, led by the
       4/4 um first-stage loads.
     - serious
     - Loads 16/16 um, pair 120/6 um, mirror degeneration (note 37).
     - noise bench at five corners with goals (runs). 612.8 to
       745.2 nV/rtHz at 1 kHz and 26.2 to 31.5 uVrms from 0.1 to 10 Hz.
       Both goals are missed and stand in signoff/pending. A unit test
       checks that one rppd and one rhigh give 4kTR within 5 %.
   * - RV20
     - The untrimmed sigma rose to 1.21 % and the trimmed worst reached
       1.03 to 1.07 % at crossings with bcs passives.
     - serious
     - Mismatch budget by block (section 9), then degenerated mirror legs
       and larger first-stage devices.
     - ``make mismatch-budget`` (section 9), vref_trimmed_1pct over 20
       samples in CI, ``make mismatch-200`` (section 5).
   * - RV21
     - Start-up overshoots to 75 % of the final value.
     - minor
     - While HOLDB is low the second stage is parked (source switch open,
       N1 tied to ND) and the sink's current flows through a replica of
       one mirror unit on PG, so the core starts near its final current.
       A supply check holds the release until the loop has headroom
       (failures notes 42, 46 and 47).
     - startup and restart benches print the overshoot of every case, with
       goals of 20 % (runs, section 12).
   * - RV22
     - The injection device of vref_startup is a start path that nothing
       needs.
     - minor
     - Removed. The hold's replica precharge is the core's start path and
       needs no injection into PG, and the bias has its own start path.
       fault_startup_drain and its pending row went with the device.
     - startup_state over the ramps and the forced runs, and restart_state
       over the restart cases, 20 samples at five corners (runs).
   * - RV23
     - doc/crossings.rst predated the switch widening and left out the trim
       bench.
     - minor
     - ``make crossings`` runs the block benches at the 40 crossings and
       the trim bench over 20 samples at the ten process and passive pairs.
     - doc/crossings.rst, which names its run (runs outside CI).
   * - RV24
     - Only vref_core and vref_mirror are drawn, with no top cell or LEF.
     - serious
     - Pending: the macro is drawn in the next step.
     - Pending.
   * - RV25
     - The vref bench's threshold replicas restate device sizes by hand.
     - minor
     - A unit test finds each replica's device in ip/ by its drain and gate
       nets and compares model, W and L.
     - tests/test_replicas.py (runs). It failed as intended when the mirror
       gained source degeneration, and the replicas now take their sources
       from SA, SB and SO.

7. Review of the plan for steps 4 to 6
======================================

The table below lists the findings on section 9 of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - DR17
     - Larger loads built as copies would put the second pole under the
       crossover and cost psrr_1k.
     - serious
     - Noise, phase margin, 1 kHz rejection and supply current budgeted
       together (section 8). The loads grew to 16/16 um, and the second
       stage stays eight 4/4 um units at the load's W/L and about its
       current per unit.
     - phase_margin at five corners (runs, 66.2 to 73.8 deg), psrr_1k
       (runs, 43.51 dB least), supply_current (runs, 26.9 uA at typ).
   * - DR18
     - A bias that does not follow VDD has a zero-current state and removes
       the only start path.
     - serious
     - The bias has its own start-up: with no current, XRP pulls BS low and
       XPI injects into NB. The bias then runs with or without the core,
       and while HOLDB is low its sink pulls PG low and starts the core.
     - startup bench run nblow, NB held at 0 V at full supply and then
       released, judged by startup_state over 20 samples at five corners
       (runs).
   * - DR19
     - Overshoot of at most 20 % is out of reach with the present hold
       sequence.
     - serious
     - The mechanism changed: PG precharged to a replica of its running
       VSG by the sink's current, the second stage parked at its balanced
       current, and no other kick (failures note 47).
     - startup_overshoot and restart_overshoot with goals of 20 % (runs,
       section 12).
   * - DR20
     - Drawing the amplifier and the start-up hides the planted circuit
       faults, and brings back selft=1.
     - serious
     - Pending: faults planted in schematic and layout script alike when
       the blocks are drawn.
     - Pending.
   * - DR21
     - CI would outgrow 45 minutes.
     - serious
     - The 100 Hz pair runs outside CI. The restart cases run in one
       transient a sample in a bench of their own, judged only in
       indigo_vref.toml, and the faults of the enable mode aim at the short
       single-sample enable bench. Run time is given per configuration in
       core-seconds.
     - The README's checks section gives the core-seconds of each
       configuration from the clean-clone run.

8. Loop budget
==============

The amplifier was resized with the loop's poles in view. The table below
gives the devices whose area changed.

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - Now
   * - Input pair XM1, XM2
     - 80/4 um, 320 um2 each
     - 120/6 um, 720 um2 each
   * - First-stage load XM3, XM4
     - 4/4 um, 16 um2 each
     - 16/16 um, 256 um2 each
   * - Second stage XM6A to XM6H
     - eight 4/4 um units
     - unchanged
   * - Bias
     - 0.7 MOhm rhigh into a 32/8 um diode
     - self-biased loop, five 32/8 um, one 32/2 um cascode, 47 kOhm rppd
   * - Mirror legs
     - 22/6 um, source on VDD
     - 22/6 um, 30 kOhm rppd in each source
   * - Cc
     - 7.3 pF
     - 5.4 pF

The node figures below come from the loop_budget deck (admittance of each node
at 10 MHz, gm from the operating point), run at the five corners as ``make
loop-budget`` runs it, on the circuit of commit 2b66dee with vref_core and
vref_mirror extracted and the amplifier on its schematic. The loop figures
come from the stability bench (loop broken at PG, after the seeded operating
point) in the clean-clone run at commit 297287e. The ND pole is gm3 over
C(ND), and the second pole gm6 over C(N1) + C(PG).

.. list-table::
   :header-rows: 1

   * - Corner
     - C(ND) pF
     - C(N1) pF
     - C(PG) pF
     - ND pole kHz
     - Second pole MHz
     - Loop gain at 1 kHz dB
     - Phase margin deg
   * - typ_1p20V_27C
     - 3.17
     - 1.03
     - 4.02
     - 391
     - 2.16
     - 42.9
     - 71.8
   * - slow_1p08V_m40C
     - 3.04
     - 0.99
     - 4.14
     - 366
     - 1.86
     - 41.3
     - 73.8
   * - fast_1p32V_125C
     - 3.43
     - 1.08
     - 3.84
     - 502
     - 3.10
     - 46.6
     - 66.2
   * - fs_1p08V_125C
     - 3.28
     - 1.05
     - 3.85
     - 482
     - 2.74
     - 44.5
     - 67.7
   * - fs_1p08V_m40C
     - 3.18
     - 1.04
     - 3.85
     - 414
     - 2.28
     - 44.7
     - 68.3

The unity-gain frequency is 114 to 218 kHz (stability bench), so the ND pole
sits at 2.3 times it or more and the second pole at 13 times or more. The
noise goals would need several times the first stage's area and current, which
would bring the ND pole under the crossover (note 37).

9. Mismatch budget
==================

``make mismatch-budget`` runs the trim bench over 20 fixed-seed samples at
typ_1p20V_27C with the mismatch of one block at a time, the others' devices
set to mm_ok=0 in scratch copies under build/, never in ip/. vref_core and
vref_mirror are simulated from copies of their extracted netlists, the other
blocks from copies of their schematics. The table below gives, for each block,
the sigma of VREF at code 16 before trim (V16), that sigma's share of the
variance with every block's mismatch drawn, and the worst trimmed error, first
for the design at commit 7f99941 (run from 22:43 to 23:27 on 2026-12-25),
before the resizing of section 8, then for the circuit of commit 2b66dee (run
from 00:14 to 01:08 on 2026-12-26). With 20 samples each share is uncertain by
about 30 %.

.. list-table::
   :header-rows: 1

   * - Block
     - V16 sigma, 7f99941
     - Share
     - Trimmed worst
     - V16 sigma, 2b66dee
     - Share
     - Trimmed worst
   * - core array
     - 0.708 %
     - 32.3 %
     - 0.739 %
     - 0.714 %
     - 39.5 %
     - 0.640 %
   * - core resistors
     - 0.402 %
     - 10.4 %
     - 0.504 %
     - 0.405 %
     - 12.7 %
     - 0.401 %
   * - mirror
     - 0.466 %
     - 13.9 %
     - 0.418 %
     - 0.467 %
     - 16.8 %
     - 0.332 %
   * - amplifier
     - 0.690 %
     - 30.5 %
     - 0.305 %
     - 0.423 %
     - 13.8 %
     - 0.317 %
   * - trim ladder
     - 0.084 %
     - 0.5 %
     - 0.304 %
     - 0.084 %
     - 0.5 %
     - 0.397 %
   * - start-up
     - 0.001 %
     - 0.0 %
     - 0.171 %
     - 0.001 %
     - 0.0 %
     - 0.317 %
   * - every block
     - 1.244 %
     - 100 %
     - 0.805 %
     - 1.138 %
     - 100 %
     - 0.694 %

The core array leads the trimmed error, because its mismatch is a PTAT slope
that one trim at 27 C cannot remove. The amplifier's offset took 30 % of the
untrimmed variance and mostly trimmed out. The larger pair and load brought
its sigma from 0.69 to 0.42 %. The mirror's sigma did not move, because its
0.5/58 um source resistors add a mismatch of their own. A run with only the
start-up's mismatch still shows 0.17 to 0.32 % after trim, the design's own
error, which every column carries. The 200-sample tail (section 5) did not
follow the 20-sample worst down (doc/failures.rst note 41).

10. Review of the settled circuit
=================================

The settled circuit of the step on supply rejection and noise was read
again from its netlists, plots and runs (clean-clone CI at 5b3b006). The
table below lists the findings and where each stands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - RV26
     - The trimmed error's anatomy was never shown: each sample's VREF(T)
       differs from its corner's mean by a constant and a PTAT part, and
       the trim leaves the PTAT part's slope.
     - serious
     - Pending: curvature correction, the supply residue and the PTAT part
       of the mismatch are the next step.
     - Pending (signoff/pending mismatch_200_goal).
   * - RV27
     - The mirror's four source resistors are 0.5 um strips drawn apart.
     - minor
     - Pending: widened and drawn as one group when the mirror is redrawn.
     - Pending.
   * - RV28
     - The amplifier's self-biased loop started by leakage at the cold
       slow corner, 11 us after the supply, with a 12 % dip of VREF after
       it had arrived.
     - serious
     - XPK injects into the cascode gate NK beside XPI into NB while BS is
       low, so both sides of the loop start at once.
     - bias_lead (enable bench, at least 0 us at five corners, runs); the
       startup bench's nklow run (NK held at 0 V, then released);
       fault_bias_start (XPK left out) fails bias_lead (runs).
   * - RV29
     - The ladder's smallest step is 0.334 % at fs_1p08V_m40C.
     - minor
     - Pending: the next step brings every step within 0.39 % +- 5 %.
     - ladder bench at five corners (runs), goal unchanged. Pending.
   * - RV30
     - The untrimmed spread's tail sits 2.4 mV from the startup_state
       window.
     - serious
     - Pending: the instance counts of the next step are chosen to lower
       it.
     - startup_state and vref_untrimmed_corners in CI (runs).

11. Review of the plan for step 7
=================================

The findings below on the plan for curvature correction and the accuracy
floor stand for the next step. None of them is built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - DR22
     - A floor goal on the trimmed error of the nominal sample would pass
       or fail by chance with the ladder's half step.
     - serious
     - No floor goal; the supply part is bounded by the DC rejection goal
       and the bow by the tempco goal at typ.
     - Pending.
   * - DR23
     - A tempco goal of 8 ppm/C at every corner needs a slope trim.
     - serious
     - Tempco goal at typ only; the other corners recorded.
     - Pending.
   * - DR24
     - The curvature term adds PTAT mismatch.
     - serious
     - The third group enters the mismatch budget before the redraw.
     - Pending.
   * - DR25
     - R4 lowers the loop's Z_B - Z_A and raises the amplifier's gain to
       VREF.
     - serious
     - R4 in the loop budget before sizing, Cc set again.
     - Pending.
   * - DR26
     - A fixed-gate output cascode or more core-leg resistance backfires.
     - serious
     - An output-leg drain that follows VA through a cascode on a low tap
       of R1A.
     - Pending.

12. Enable mode and restart
===========================

The table below gives the figures of the enable mode from the clean-clone
CI run at commit a69ceda, whose circuit and restart, enable and start-up
benches are those of the present design, with vref_core and vref_mirror extracted. Rows
with samples cover 20 fixed-seed mismatch samples at each of the five
corners.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Bound
     - Worst
     - Where
   * - Supply current with EN low, typ (enable)
     - at most 20 nA
     - 14.8 nA
     - typ_1p20V_27C
   * - Supply current with EN low, fast (enable)
     - at most 1 uA
     - 261 nA
     - fast_1p32V_125C
   * - EN falling to VREF below 10 mV (enable)
     - at most 10 us
     - 6.4 us
     - slow_1p08V_m40C
   * - EN rising to VREF within 1 % (enable)
     - at most 100 us
     - 7.5 us
     - slow_1p08V_m40C
   * - Bias loop running before each hold release (enable)
     - at least 0 us
     - 0.38 us
     - fast_1p32V_125C
   * - Worst settling over the restart cases (restart)
     - at most 100 us
     - 16.6 us
     - slow_1p08V_m40C sample 11
   * - VREF at the end of the restart cases (restart)
     - 0.480 to 0.525 V
     - 0.4856 V
     - fs_1p08V_125C sample 9
   * - VREF at the end of the restart cases (restart)
     - 0.480 to 0.525 V
     - 0.5153 V
     - fast_1p32V_125C sample 11
   * - Overshoot over the restart cases (restart)
     - goal at most 20 %
     - 19.4 %
     - fs_1p08V_125C sample 9
   * - Overshoot of the supply ramps (startup)
     - goal at most 20 %
     - 19.4 %
     - fs_1p08V_125C sample 9
   * - Excursion after arrival, restart cases (restart)
     - goal at most 1 %
     - 19.4 %
     - fs_1p08V_125C sample 9
   * - Excursion after arrival, start-up runs (startup)
     - goal at most 1 %
     - 24.6 %
     - typ_1p20V_27C sample 7
