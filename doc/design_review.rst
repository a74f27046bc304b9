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
signoff/indigo_vref.toml`` of ``make test`` named in the README (section 4),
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
* The amplifier is built of two units: an NMOS unit of 32/8 um for the bias,
  the tail (one unit) and the sink (four units), and a PMOS unit of 4/4 um for
  the load and the second stage (eight units). The input pair is 80/4 um
  (RV1, RV2).
* The mirror's output leg reaches VREF through a 12 kOhm rppd, and
  vref_mirror gains a VSS port for it (DR14, RV10).
* The start-up's release node drives two inverters, so HOLDB is rail to rail
  (RV3), and the nulling resistor sits on the output side of Cc, so every
  amplifier node has a DC path at zero supply.
* R0, R1A and R1B are equal rppd units (5, 39 and 39 units of 1 x 28.29 um,
  taps 23 units above ground), set from ip/design_point.toml (RV9). R1 is
  drawn at 1.017 of its zero-slope value.
* Every transient from zero starts with uic, so no operating point is solved
  with the supply at 0 V. The small-signal benches reach their operating
  point by a 1 ms transient from zero (RV11, RV15).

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
     - vref_trimmed over 20 samples at four corners (runs, worst 1.04 %).
       ``make mismatch-200``: worst 1.12 % and 1.15 %, mean 0.40 % and
       0.42 %, sigma 0.18 % and 0.19 % at typ_1p20V_27C and fs_1p08V_125C
       (section 5).
   * - DR2
     - Cc of 2 pF puts the loop's unity-gain frequency above the PG pole,
       with 30 deg or less of phase margin.
     - serious
     - Cc about 7 pF with a 30 kOhm nulling resistor. Unity-gain frequency
       250 to 480 kHz.
     - phase_margin at five corners, Tian's method at PG (runs, least
       75.8 deg), and ``make crossings`` (doc/crossings.rst).
   * - DR3
     - An amplifier biased from the mirror closes a positive loop and can
       latch with PG pulled low.
     - serious
     - Own rhigh bias, never gated by PG.
     - startup bench run with PG held at 0 V at full supply, then released
       (runs, startup_state over 20 samples at five corners).
   * - DR4
     - Core nodes at 0.76 V cold leave no VDS for a pair fed directly.
     - serious
     - Pair on the R1 taps at 0.6 of the node voltage.
     - vref bench prints the saturation margin of every device of the
       signal path, each bounded by a goal (runs, least 86 mV, the tail at
       fs_1p08V_125C), and ``make crossings``.
   * - DR5
     - An off trim switch at 125 C leaks and lowers R3 only when hot.
     - serious
     - 2.5 kOhm of base segment below the switches, so off switches sit at
       negative VGS, sized against the gate current of RV4.
     - ladder bench at five corners with goals on leakage and gate current
       (runs, leakage 0.037 % at the fast corner), and the model bench at
       codes 0, 8, 16, 24 and 31 from -40 to 125 C (runs, within 0.39 mV of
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
     - vref_trimmed and the 1 % stretch row (runs, worst 1.04 %, so the
       stretch row is missed at slow_1p08V_m40C sample 11).
   * - DR9
     - R1/R0 from a textbook slope gives 280 ppm/C.
     - serious
     - Sizes from the derivation on the kit's model, with R1 then drawn at
       1.017 of its zero-slope value for the circuit's own slope (RV2).
     - derivation and tempco at five corners (runs, tempco 4.1 to
       17.6 ppm/C).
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
       0.39 mV).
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
       43.0 dB at the least).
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
     - vref_trimmed over 20 samples at four corners (runs, worst 1.04 %).

4. Review of the first circuit
==============================

The table below lists the findings on the first circuit and their cover. The
crossing runs of RV1, RV5, RV10 and RV14 are repeated on the present design
by ``make crossings``, whose table is doc/crossings.rst (vref_core and
vref_mirror extracted, other blocks schematic, nominal sample). At all 40 crossings
every printed row is met, every saturation margin is positive (least 44 mV),
phase margin is 75.5 deg or more, PSRR at 1 kHz 43.1 dB or more, and every
start-up settles within 9.4 us.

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
     - Eight margins, each with a goal of 0 or more (runs, least 86 mV).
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
     - psrr_1k at five corners (runs, 43.0 dB at fs_1p08V_125C, the least),
       output-leg margin 229 mV there.
   * - RV11
     - Where the operating point fell back to a transient, the AC figure
       was wrong (18.4 dB read, 39.8 dB by a ripple transient).
     - serious
     - A 1 kHz ripple transient from zero is printed beside the AC figure
       and judged. VREF at the operating point is printed.
     - psrr at five corners (runs). The AC figure at 1 kHz still depends on
       the operating point (note 21), listed in signoff/pending.
   * - RV12
     - The DC temperature sweep followed a state that is no equilibrium
       (1910 ppm/C read, 155 ppm/C true, at fs bcs 1.08 V).
     - serious
     - Each of 13 temperatures starts from zero with its own supply ramp,
       and every point must settle.
     - tempco at five corners (runs, 4.1 to 17.6 ppm/C).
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
     - vref goals (runs), ``make crossings`` (tail 44 mV above the rule at
       ss bcs 1.32 V 125 C, the least of the 40 crossings), startup_time
       over 20 samples (runs).
   * - RV15
     - Small-signal benches fell back to ngspice's transient operating point
       at most corners, in a state of luck, and nothing judged VREF there.
     - serious
     - The operating point is a 1 ms transient from zero with the supply at
       its full value, the same at every corner (note 20). VREF there is
       bounded by a goal.
     - psrr and stability at five corners with goals on VREF at the
       operating point (runs, 0.4999 to 0.5052 V).

5. Trimmed error over 200 samples
=================================

``make mismatch-200`` ran the trim bench on 200 fixed-seed mismatch samples at
two corners, with vref_core and vref_mirror extracted, on 2026-12-25 at commit
d9dbcd7, where the procedure picks its code from the model card's step table.
The table below gives the worst, mean and sigma (n - 1) of the trimmed error
against 0.500 V over -40 to 125 C and 1.08 to 1.32 V, and the worst
difference between the predicted and the measured worst error.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Worst
     - Mean
     - Sigma
     - Prediction less measurement
   * - typ_1p20V_27C
     - 200
     - 0.846 %
     - 0.395 %
     - 0.174 %
     - -0.66 to 0.11 %
   * - fs_1p08V_125C
     - 200
     - 1.179 %
     - 0.422 %
     - 0.201 %
     - -0.90 to 0.11 %

Every sample meets the 2 % row. Two samples at fs_1p08V_125C (151 and 169,
1.03 % and 1.18 %) miss the 1 % stretch row, and none at typ_1p20V_27C. The
mean plus three sigma is 0.92 % and 1.03 %, inside the 1.60 % of the
accuracy budget. The prediction reads low by the sample's own mismatch
slope, most for the samples with the largest error. An earlier run at
commit 37377c3, with narrower trim switches and the code picked by the ideal
ladder law, gave 1.121 % and 1.146 % worst.
