===========================
Indigo-vref design failures
===========================

Each note gives what failed, the run that showed it, the cause and the fix.
Runs are ``signoff sim signoff/indigo_vref.toml BENCH --corner CORNER`` on the
nominal sample unless stated otherwise. Notes 1 to 16 were run on the
schematic. From note 17 on, vref_core and vref_mirror are extracted and the
other blocks are on their schematics. Figures after "Fix" that the README's
clean-clone run also prints are that run's.

1. Start-up held on at the fast corner
======================================

The first start-up sensed node A with a long NMOS (0.5/10 um) against a 1 uA
rhigh pull-up. In the vref bench at fast_1p32V_125C, VREF relaxed between 1.19
and 1.26 V and PG between 0.38 and 0.75 V. The sense device left its node near
0.4 V, where the injection NMOS still conducts at 125 C. A DC sweep of the
block showed that an NMOS trip point moves by less than 0.1 V over the corners,
while the trip must follow node A from about 0.75 V (slow, -40 C) down to about
0.46 V (fast, 125 C).

Fix: the sense device is npn13G2, the core's own device, so the trip tracks
node A over process and temperature. The amplifier's second stage is also held
off (HOLDB) while the start-up is active, so the injection never fights the
amplifier.

2. Saturated sense transistor loaded node A
===========================================

With the npn sense pulling its collector node down directly, the sense
transistor sat at 8 mV collector voltage. The tempco bench at typ_1p20V_27C
gave 216 ppm/C, and a current probe in series with the sense base read 10 nA
at -40 C and 56 nA at 125 C, drawn from node A by the forward-biased
base-collector junction and its parasitic transistor.

Fix: the sense collector feeds a PMOS mirror whose output (HOLDB) is pulled
down by rhigh, and an inverter makes the injection gate. The sense transistor
now has its collector at VDD minus one VSG and never saturates.

3. Second stage mismatched to the first-stage load
==================================================

After the first-stage load was lengthened for matching (4/16 um), the second
stage PMOS was still 16/4 um. N1 then sat 5 mV (-40 C) to 46 mV (125 C) away
from the load's diode node, and VB - VA drifted from -0.2 to -2.4 mV over
temperature (same tempco run as note 2).

Fix: the second stage is eight copies of the load at the same current
density.

4. Loop oscillation after the second stage grew
===============================================

Eight 4/16 um copies put about 4 pF on N1. The stability bench gave 24.8 deg at
fast_1p32V_125C, and the vref transient at typ_1p20V_27C oscillated (N1 between
0.5 and 1.0 V).

Fix: the load is 2/8 um, so the eight copies are 128 um2 in all, and Cc is
about 7 pF (70 x 70 um) with a 30 kOhm rppd nulling resistor. Phase margin is
73 to 80 deg at the three corners.

5. Tail transistor out of saturation at the fast corner
=======================================================

The saturation margins of the vref bench gave -9 mV for the tail
(VDS - VDSAT - 50 mV) at fast_1p32V_125C, where the taps sit at 0.28 V. A
first fix at W/L = 4 and L = 2 um put the margin at +49 mV, but cut the DC
loop gain from 52 to 35 dB at the fast corner and raised VREF by 33 mV through
the systematic offset.

Fix: bias, tail and second-stage sink at W/L = 1 and L = 4 um. Every margin is
now positive at the three corners (tail 19 mV at the fast corner).

6. First resistor ratio from hand estimates
===========================================

The first core used R1/R0 = 6.75 from slopes worked by hand. The tempco bench
gave 222 ppm/C at typ_1p20V_27C with VREF falling with temperature.

Fix: the sizing derivation, which solves Vbe(T) from the kit's VBIC equations
for nine instances a unit, gives R1/R0 = 7.71 at 1.5 uA. A sweep of R1 on the
circuit had put the optimum between 7.80 and 7.99 with the amplifier offset of
that time. The derivation's R0 and tap are used, and R1 lies 4 % below its
value for the reason given in note 8.

7. Untrimmed spread over mismatch
=================================

Twenty mismatch samples of the start-up bench gave VREF from 0.499 to 0.529 V
at slow_1p08V_m40C, one sample above the 0.525 V limit of the start-up state
row. Switching mismatch off block by block in a scratch copy (vref bench,
20 samples, typ_1p20V_27C) gave a sigma of 6.4 mV in all, of which about
5.0 mV came from the amplifier and 4.6 mV from the npn array.

Fix, in part: the input pair is 40/4 um (sigma 5.9 mV), and R3 is centred so
that VREF at code 16 lies near 0.501 V at the typical corner. With the
changes of note 8, the whole sign-off run gave end values from 0.493 to
0.516 V over 20 samples at each corner.

8. PSRR at 1 kHz below 40 dB
============================

The psrr bench gave 36.4 dB at slow_1p08V_m40C and 39.4 dB at typ_1p20V_27C,
flat from 10 Hz, so the loop gain was not the limit. A DC sweep of VDD at the
slow corner showed VREF falling by 14 to 18 mV/V while node A moved by under
1 mV/V. In diagnostic copies (not kept), an ideal copy of leg A's current in
place of the output leg brought the slope to 0.06 mV/V at the slow corner and
0.66 mV/V at the typical one, while an ideal amplifier changed little. The
cause is the mirror. The core legs work at VDS = VDD - VA (0.36 V at the slow
corner) and the output leg at VDD - VREF (0.56 V), where gds/I of a 22/6 um
PMOS is 5.0 and 2.9 %/V. The loop holds the core current, so the output leg is
over-corrected.

Attempt 1: mirror at 36/10 um (same W/L). PSRR rose by 1.9 dB to 36.9 dB at
the slow corner, and phase margin fell by 13 deg to 51 deg at the typical
corner. Not kept.

Attempt 2: amplifier bias, tail and sink at L = 8 um, alone and with a 29/8 um
mirror. PSRR at the typical corner fell to 37.9 and 38.3 dB. Not kept.

Attempt 3: a low-voltage cascode on all three legs, biased from a replica leg.
The main devices' VDS became equal, but VDD - VA at the slow corner (0.36 V)
left under 50 mV of margin for two devices, the wide main devices raised PG to
1.06 V at the fast corner and starved the second stage (DC loop gain 33 dB),
and one bias variant settled in a second state with VREF at 0.99 V at the
typical corner. Not kept. Note that the kit's PMOS changes current density
with finger width, so a replica only tracks at the same finger width.

Attempt 4, kept: a 32 kOhm rppd in series with the output leg, between its
drain and VREF. VREF = 2 I R3 is unchanged, and the output leg's drain moves
up towards node A. This added a PTAT slope (tempco up to 78 ppm/C at the fast
corner), which R1 4 % below the derivation's value cancels. The psrr bench
now gives 46.0, 45.0 and 48.2 dB at the typical, slow and fast corners, and
the tempco bench 8.6, 4.7 and 21.3 ppm/C.

9. Operating point not found at one corner
==========================================

One variant of the amplifier failed the stability bench's operating point at
fast_1p32V_125C ('Transient op failed, timestep too small').

Fix: the AC and DC decks set nodesets near the running state (A and B at
0.6 V, PG at 0.65 V, VREF at 0.5 V). The decks still print the operating
point's VREF, so a wrong state shows. Superseded by note 21.

10. Trim run stopped on a recovered operating point
===================================================

In one whole sign-off run, sample 8 of the trim bench at fast_1p32V_125C
stopped at the 90 C, 1.08 V point on "Warning: singular matrix: check node
xdut.xamp.nz". The warning comes from the first operating point of the
transient, taken with the supply at 0 V, where N1 and NZ of the amplifier have
no DC path. ngspice's gmin stepping completed on the next lines, and the point
settled to 0.49824 V within 0.5 nV.

Fix: the trim bench accepted a singular-matrix warning only when one of the
next six lines reported that gmin or source stepping completed. Superseded by
note 22, which removes the rule.

11. Input pair out of saturation at fs, 1.08 V, 125 C
=====================================================

With the fs corners in the limits, the vref bench at fs_1p08V_125C gave the
input device on tap B a VDS of 99 mV against a VDSAT of 144 mV (pair margin
-95 mV), and the trim bench gave 2.62 % on the nominal sample. The slow 2/8 um
PMOS load needed a VGS of 0.64 V while the taps sat at 0.28 V, and N1 sat
90 mV below ND.

Fix: a 4/4 um load (about 0.1 V less VGS on a slow PMOS), an 80/4 um pair, and
a second stage matched to the load so that N1 sits at ND (note 12). The pair
margin at fs_1p08V_125C is now +108 mV.

12. Sink current not four times the bias
========================================

The 16/4 um sink carried 6.7 times the 4/4 um bias device at the same VGS,
a width effect of the kit's NMOS, and its drain at PG added another 16 % at
L = 4 um. The systematic offset between the core nodes was 3.4 to 8.4 mV.

Fix: bias, tail and sink are copies of one 32/8 um unit (sink four copies),
and the second stage is eight copies of the 4/4 um load. The offset between
the core nodes is under 0.75 mV at the five corners (vref bench).

13. Hold device leaking at the fast corner
==========================================

HOLDB rested 75 mV below VDD at fast_1p32V_125C because the release mirror
worked in triode against 1 MOhm. The hold PMOS then leaked 7.3 nA into N1 and
moved VREF by -0.36 % at 125 C only.

Fix: the release node drives an inverter pair, so HOLDB is rail to rail, and
the hold device is 2/4 um. The leakage at the fast corner is 0.4 nA and the
vref bench prints HOLDB under 0.01 mV below VDD.

14. Output leg near triode at 1.08 V and 125 C
==============================================

The 32 kOhm lift of note 8 left the output PMOS at VDS 0.31 V at
fs_1p08V_125C. With the repaired amplifier, the 1 kHz ripple figure there was
36.3 dB with 32 kOhm, 42.3 dB with 16 kOhm, 43.1 dB with 12 kOhm and 40.2 dB
with no resistor (scratch decks of the psrr bench on the schematic).

Fix: 12 kOhm (rppd 1/46.5 um). The output leg's margin is 0.22 V at
fs_1p08V_125C.

15. Gate current in the trim ladder
===================================

At ff, bcs, 125 C and 1.32 V the 56/0.13 um switches passed enough gate
current into the 15 kOhm below them to move VREF by 0.244 %, and the steps
ran from 0.342 to 0.522 % (make ladder).

Fix: 32/0.13 um switches (ng = 4) and 2.5 kOhm below them, with the binary
segments drawn again for about 20 Ohm of Ron. make ladder (schematic of
vref_trim) then gave steps of 0.378 to 0.404 % and 0.035 % of gate current at
the fast corner, and Ron of 24.4 Ohm (8.4 % of an LSB) at the slow corner.
Note 24 widened the switches again.

16. Slope left after the offset was removed
===========================================

R1 had been drawn at 0.96 of its zero-slope value to cancel the slope of the
amplifier's offset drift (note 8). With the offset removed (note 12), the
tempco bench gave 79 to 100 ppm/C.

Fix: R1 at 1.017 of its zero-slope value (ip/design_point.toml). The tempco
bench gave 2.7 to 21 ppm/C at the five corners on a scratch copy with the
mirror on its schematic, and 4.1 to 17.6 ppm/C in the sign-off run named in
the README.

17. Unit segments drift against R3
==================================

With R0 and R1 cut into short equal units, the two heads of each unit, at
-950 ppm/K against +170 ppm/K for the body, made the units drift about
10 ppm/K slower than the long R3, and the tempco bench at the fast corner
rose from 21.5 to 33.6 ppm/C.

Fix: the derivation models the head drift of R0 and R1 and treats R3 as a
long resistor, which lowers the zero-slope R1 by 0.9 %.

18. Substrate ties too far from the array's centre
==================================================

The first core layout had substrate ties only in a ring round the array and
the resistor row. The project's rule measurement (layout/rules.py) found the
centre collector bars 57.4 um from a tie against the 20 um of LU.b. The kit's
deck did not flag it, because it counts each npn13G2's own P+ Activ, which has
no contact, as a tie.

Fix: two tie strips between unit rows, placed symmetrically so the common
centroid holds, and one below the bottom dummy row. The farthest N+ now lies
13.7 um from a tie.

19. Extracted runs four times slower
====================================

With vref_core drawn, a trim run at slow_1p08V_m40C took 167 s against about
35 s on the schematic, because the extraction adds 841 coupling capacitors
among 191 nets of the core. Setting selft=0 on the extracted npn13G2 gained
only 20 %.

Fix: KLU as the linear solver ([spice] options). The same trim run takes 48 s
and gives the same error to four digits. KLU breaks .noise, which no bench
uses.

20. Operating point of the small-signal benches
===============================================

With the repaired circuit and the drawn core, the psrr and stability decks
failed at fs_1p08V_125C ("Transient op failed, timestep too small" inside an
npn13G2 instance) with ngspice's transient operating point after a 10 us
supply ramp, and with 0.1 and 0.5 us steps. Newton with gmin and source
stepping first gave a loop gain of -331 dB there, a zero-current state.

Fix: the operating point is a transient of 1 ms from zero with the supply at
its full value (optran 0 0 0 1u 1m 0). It converges at the five corners with
VREF equal to the vref bench's, and both decks print it for a goal.

21. AC rejection at 1 kHz depends on the operating point
========================================================

The psrr bench's AC figure at 1 kHz changed with the transient operating
point's step and length: 23.9, 41.4 and 46.7 dB at typ_1p20V_27C for
operating points whose node voltages agree within 10 uV. The 1 kHz ripple
transient from zero in the same deck read 53.98 dB with reltol 1e-4 and 1e-6,
and with 10 and 40 mV of ripple, and a run without ripple gave no signal
above 2e-14. The cause is not found.

Fix, in part: the row psrr_1k takes the ripple transient. The AC figure is
printed beside it with the gap, and the item stands in signoff/pending.

22. Singular matrix at the first point
======================================

With the drawn core and KLU, the first point of the trim bench's runs from
zero reported singular matrices at the internal base node of npn13G2
(baseBI) and at resistor nodes of the core, which gmin stepping then solved.
The amplifier's NZ now has a DC path through the nulling resistor, so the
warning of note 10 no longer came from the amplifier.

Fix: every transient from zero starts with uic. With the supply at 0 V all
nodes at zero are the solution, so no operating point is solved, and the
trim bench fails on any singular-matrix line again.

23. Planted start-up fault not caught
=====================================

The planned fault that moves the injection device's drain from PG to VDD
failed no start-up figure. With the patch applied, the startup bench gave
4.09, 2.25 and 9.76 us at typ, fast and slow (nominal), and all 20 samples
at fast_1p32V_125C started. While HOLDB holds the amplifier's second stage
off, the amplifier's own sink, biased from its own rhigh, pulls PG low, so
the core starts without the injection.

Fix: the design is kept. The start-up is guarded by the planted fault
fault_startup_hold (the HOLDB driver's PMOS source on VSS). With it the
startup bench ended at 0.88 to 1.09 V with no settle_us at typ, slow, fast
and fs_1p08V_125C (nominal). fault_startup_drain stands in signoff/pending.

24. Switch Ron above 10 % of an LSB at fs, 1.08 V, 125 C
========================================================

The first clean-clone run of ``make test`` with the ladder bench in the
sign-off failed the goal on switch Ron: 11.4 % of an LSB at fs_1p08V_125C,
where the 32/0.13 um switches of note 15 had been sized at the slow corner
only.

Fix: 40/0.13 um switches (ng = 5), with each binary segment shortened by
0.015 um for the lower Ron. The ladder bench gives 9.1 % at fs_1p08V_125C,
steps of 0.334 to 0.407 % at the five corners, and 0.043 % of gate current
at the fast corner.

25. Extracted core stalled cold with self-heating
=================================================

The first whole sign-off run with vref_core drawn stopped at
slow_1p08V_m40C sample 11 in the 1 ms ramp of the startup bench: "The
temperature limiting function received NaN", then "Timestep too small" in an
npn13G2 of the core. The extraction cannot carry the schematic's selft=0, so
the kit's default self-heating was on in all 121 extracted npn13G2, and its
thermal node fails at zero current and cold.

Fix: ``make extract`` writes the core's extraction with selft=0 on each
npn13G2 (src/indigo_vref/extraction.py), and both configurations that
simulate the drawn core take that netlist. The same 12 samples then started
with settling of 8.3 to 8.5 us.

26. Goals refused bench figures
===============================

The same run failed every goal on a bench figure (vref.sat_pair and the
rest): signoff lets a goal bound only the figures of rows, which are named
spec.ROW.

Fix: each bench figure with a bound of the project's own gets a stretch row
that records its worst over the corners, and the goal bounds that row's
figure. The stretch row gates nothing, and the goal gates.

27. Crossing table lost the vref figures
========================================

The first ``make crossings`` read no figures from 27 of the 40 vref runs,
because signoff shortens a line of more than about 30 figures ("and 3 more")
and the vref bench printed every node and threshold it measured.

Fix: the vref bench measures only VREF and takes the other nets at the last
point without printing them, so it prints 23 figures. The crossings were run
again whole.

28. Trimmed error above 1 % on one sample
=========================================

The stretch row of 1 % after trim, met at three corners before the fs
corners and the repairs (0.86 % at most), is missed by slow_1p08V_m40C
sample 11 in the README's run (1.04 %), and by one of 200 samples at each
corner of ``make mismatch-200`` (1.12 % and 1.15 %). The sample's sweep rises
by 7.3 mV from -40 to 125 C (0.4977 to 0.5052 V at 1.32 V), a PTAT slope
that one trim at 27 C cannot remove. It is the array and amplifier mismatch
term of the accuracy budget at its tail.

Not mended. No attempt was made, and the 2 % row holds with at least 0.8 % to spare
in every sample run. The stretch row stands in signoff/pending. With the code
picked from the model card's step table (commit d9dbcd7), ``make
mismatch-200`` gives 0.85 % worst at typ and 1.18 % at fs_1p08V_125C
(samples 151 and 169 above 1 %).

29. Model off by 0.96 mV at the low supply, cold
================================================

The first fit of the Verilog-A model missed the transistors by 0.96 mV at
-40 C, 1.08 V and code 0 (model bench, typ_1p20V_27C), against 0.03 mV at
1.2 V. The transistors' line sensitivity changes sign over temperature
(-0.74 mV from 1.08 to 1.32 V at -40 C, +0.91 mV at 125 C), while the model
gave +0.83 mV at every temperature. The mirror block run showed the cause:
the output leg's relative VDS slope falls from 3.4 to 2.1 %/V as the supply
rises at -40 C, because channel-length modulation of the 22/6 um PMOS weakens
with VSD. Cold, the output leg's VDS differs most from the core legs'
(VA - VREF is about 0.21 V), so the slope's supply term moves VREF most
there.

Fix: the model's VDS slope gets a supply term (vds_slope_line, -4.5 %/V² at
typ), fitted from the same mirror runs. The worst difference fell to 0.36 mV
at typ and 0.35 to 0.39 mV at the other corners.

30. Singular-matrix warnings in the block runs
==============================================

The DC block runs of the model bench stopped on "Warning: singular matrix"
from KLU at the first operating point of some sweeps: the core with the
start-up's sense attached at 50 to 125 C, and the amplifier's open-loop
sweep started at -60 mV. gmin stepping then converged, and the node voltages
agreed with Sparse 1.3's to 1e-10 V. Sparse 1.3 gave the warning at other
points instead, and rshunt, pivtol and gmin did not remove it.

Fix: the block decks skip the first direct Newton step (option noopiter),
and let that one warning through while every other ngspice complaint still
fails the bench. Each sweep must then hold every point from its start to its
stop, so a point that failed to converge fails the bench. The transistor
sweep of the whole macro keeps the strict check, and starts from zero by uic
as before.

31. Two balance points in the core sweep
========================================

The core run pushes equal currents into A and B and takes the point where
VB - VA meets the amplifier's offset. Below about 2.5 uA, cold, both nodes
sit on R1 alone and VB - VA is within microvolts of zero, so the -1 mV probe
of the offset gain found a second crossing on the falling side (model bench,
typ_1p20V_27C, before the fix).

Fix: only a crossing where VB - VA rises with the current counts, which is
the operating point, and the crossing must be unique.

32. Amplifier fault that oscillates
===================================

The planted fault first doubled the diode side of the first-stage load
(XM3). At typ_1p20V_27C the reference then never settled: HOLDB dropped to
0.03 V several times between 150 and 200 us and VREF swung between 0.321 and
0.397 V, so the vref bench's figures were snapshots of a relaxation. The
input offset of that slip pulls B below A, which lowers the core current
until the start-up's sense releases and fires again.

Fix: the fault doubles the output side (XM4) instead, a slip of the same
kind. It moves VREF at code 16 to 0.671 V at typ and VREF settles. The
offset of either slip is a current ratio of 2 in weak inversion, about
22 mV at the taps, against a systematic offset of the design's own under
1 mV. No offset between those two was run.

33. Bench faults found while the model bench was written
========================================================

Three faults of the new benches stopped a run before any figure was printed
(model and trim benches, typ_1p20V_27C and fs_1p08V_125C, nominal sample).

* ngspice writes its notes to stderr, which broke printed lines in one log
  ("6.580775Note: Starting dynamic gmin stepping"). The block decks now keep
  stdout and stderr in files of their own and check both.
* A DC sweep gave 800 points where the step count gave 801, because ngspice
  adds its steps in floating point. A sweep is now checked for its first and
  last value and for every step, not for a count.
* The trim prediction listed the trim point twice when the procedure kept
  code 16, and the model deck refused the repeated point. The points are now
  made unique before the deck is written.

34. Amplifier bias that follows the supply
==========================================

Worst PSRR over 10 Hz to 100 MHz was 15.1 to 18.4 dB near 200 kHz with the
amplifier biased by 0.7 MOhm of rhigh from VDD. Its current moved by about
100 %/V, so the tail and the sink carried the ripple straight to PG.

The first self-biased bias (XMB against four copies degenerated by 47 kOhm,
PMOS mirror 4/8 um) still moved by 23 %/V: two operating points at 1.2 and
1.3 V on a scratch copy of the schematic at typ_1p20V_27C gave 51.3 and
52.5 mV across the resistor. The drain of the degenerated side follows VDD,
and DIBL moves its 47 mV of dVGS by 1.2 mV per 100 mV. A longer PMOS mirror
(12/24 um) changed nothing. Worst PSRR was 18.8 dB at 282 kHz.

Fix: an NMOS cascode on the degenerated side, its gate two diodes above
ground (XMBK, XPB3, XMK1, XMK2 in vref_amp). The bias then moves by
1.7 %/V, and worst PSRR at typ rose to 22.1 dB on the schematic with the old
mirror, with 62.7 dB from the 1 kHz ripple transient. The self-biased loop
has a zero-current state, so it has its own start-up (XPS, XRP, XPI), and
the start-up bench holds NB at 0 V at full supply and releases it
(nblow_end).

35. Worst PSRR under 40 dB: three attempts
==========================================

The goal of at least 40 dB from 10 Hz to 100 MHz with 20 pF on VREF was not
reached. Each attempt ran the psrr deck (AC after the transient operating
point, which agrees with ripple transients above about 10 kHz) on scratch
copies at typ_1p20V_27C unless stated.

1. Supply-independent bias, note 34: 22.1 dB at 282 kHz.
2. Ideal bias (NB held by a DC source at its operating value) and a
   cascode on every mirror leg with an ideal gate at VDD - 0.58 V:
   30.0 dB at 100 kHz. With the ideal bias alone, 26.7 dB at 200 kHz.
3. The design as built: the cascoded self-biased bias, 30 kOhm of source
   degeneration on every mirror unit, first-stage loads 16/16 um, pair
   120/6 um and Cc 5.4 pF. 27.1 to 31.4 dB at 126 to 224 kHz over the five
   corners, on the extracted core and mirror.

Cause: between about 50 kHz and 1 MHz the loop gain is near one, and the
legs' output conductance and the PG error pass to VREF until the pole of
R3 and 20 pF (117 kHz) takes over. Holding 40 dB there needs about 25 dB
more loop gain at 200 kHz, a crossover near 5 MHz, while the PG pole
(about 5 pF against 1/gm of the second stage) sits near 1 MHz. Cascoded
core legs would need two saturation voltages under VDD - VA, which is
0.36 V at 1.08 V and -40 C against 0.14 V for one leg. A PG-dominant pole
needs 1 to 3 nF with the two-stage amplifier. The best figure, 27.1 dB, is
listed in signoff/pending.

36. PSRR at DC and 1 kHz under 60 dB: three attempts
=====================================================

The goal of at least 60 dB at DC and at 1 kHz was not reached at the cold
and the fs corners. The 1 kHz ripple transient reads an in-phase residue
that changes sign between -40 and 125 C: the output leg's drain sits at
VREF, the core legs' at VA, and VA - VREF is 0.26 V cold and -0.04 V hot,
so their gds differ in opposite directions at the two ends. The loop's
quadrature residue alone would allow about 66 dB at typ.

1. Supply-independent bias, note 34: 62.7 dB at typ, schematic.
2. Output-leg lift of 2.6, 12, 23 and 36 kOhm with degenerated legs, typ
   on the schematic: 57.8, 53.8, 43.5 and 49.2 dB. A resistor moves both
   ends the same way.
3. The design as built, lift 2.6 kOhm, which balances the residue at the
   two ends: 59.7 dB at typ, 43.5 to 50.4 dB at the other corners
   (extracted core and mirror).

A drain of the output leg that tracks VA over temperature (a cascode whose
gate sits on a lower tap of R1A) would remove the residue, but it needs a
new tap in the drawn core. The best figure, 43.5 dB, is listed in
signoff/pending.

37. Output noise over 400 nV/rtHz: three attempts
=================================================

The noise at 1 kHz was led by flicker noise of the first-stage loads (4/4
um), then mirror leg B and the input pair. Leg B counts about three times,
because the loop turns a current error in leg B into Z_B / (Z_B - Z_A) of
it in both legs. Figures are from a noise probe after the transient
operating point on scratch copies at typ_1p20V_27C.

1. Loads 12/12 um and 30 kOhm of source degeneration on every mirror unit:
   762 nV/rtHz from 1.37 uV/rtHz. Leg B fell from 649 to 267 nV/rtHz.
2. Loads 16/16 um, pair 120/6 um, tail of two units and a second stage of
   four 4/4 um units: 640 nV/rtHz, but the phase margin fell to 48.6 deg
   at typ with Cc 3.7 pF. Not kept.
3. The design as built, with one tail unit, eight second-stage units and
   Cc 5.4 pF: 720 nV/rtHz, phase margin 66 to 74 deg.

Cause: the input pair's thermal noise alone is about 38 nV/rtHz at 1 uA of
tail, and the gain from the taps to VREF is about 10, so the pair's white
floor is already near 400 nV/rtHz at VREF. Reaching the goal needs several
times the tail current and larger devices, which move the second pole under
the crossover. The noise bench's figures are listed in signoff/pending.

38. Negative settling time at the fast corner
=============================================

With the new bias the reference reached its 1 % band during the supply
ramp at fast_1p32V_125C, and settle_us, counted from the end of the ramp,
printed -1.1 us (startup bench, nominal sample). A lone maximum met only by
a negative figure fails.

Fix: settle_us is counted from the start of the 10 us ramp, which adds the
ramp's 10 us to every figure.

39. AC figure at 1 kHz that depended on the operating point
===========================================================

The psrr deck's AC after ngspice's transient operating point (optran) read
48.4 dB at 1 kHz at typ_1p20V_27C, where the 1 kHz ripple transient read
53.7 dB, and 49.5 dB at 100 Hz against 59.5 dB. At slow_1p08V_m40C it read
high instead (69.5 dB at 100 Hz against 44.5 dB). The optran end state
matched a Newton operating point to microvolts on every net, so the state
was right and the linearisation after optran was wrong. This was the open
item psrr_ac_1k.

Fix: the psrr, stability and noise decks reach the running state by a 1 ms
transient from zero, seed a DC operating point with it through .nodeset on
the nets of the top cell, the amplifier and the start-up, and solve it with
Newton and then gmin stepping, with source stepping and the transient
fallback off. A point more than 1 mV from the transient on any seeded net
prints no figure. The AC at 1 kHz now agrees with the ripple transient
within 0.04 dB at the five corners, and at 100 Hz within 0.04 dB (the
psrr_100hz bench of ``make psrr-100hz``, run at the five corners). The
phase margin moved by 0.04 deg at typ.

40. Newton stalls on the core's dummy devices
=============================================

A plain Newton operating point failed on the extracted core at every corner
but slow_1p08V_m40C, from any seed. The 40 dummy npn13G2 of the array ring
have every terminal on VSS, and ngspice's VBIC with the kit's
quasi-saturation parameters (rci, vo, hrcf) does not converge at zero bias.
A single such device reproduces it, and Newton converges on the whole macro
once the dummies are left out of a scratch copy of the netlist. The dummies
carry no current.

Fix: the seeded operating point allows gmin stepping after Newton (note 39).
At typ, the netlist without the dummies under plain Newton gives the noise
bench's figure to eight digits (709.62335 against 709.62334 nV/rtHz).

41. Trimmed error over 200 samples above 0.75 %: three attempts
===============================================================

The goal of at most 0.75 % trimmed error over 200 samples at both corners of
``make mismatch-200`` was not reached (doc/design_review.rst section 5).
The 1 % stretch row is met at every corner in CI (worst 0.90 % at
slow_1p08V_m40C), and missed by one sample of 20 at the ss, bcs crossing
(1.03 %, doc/crossings.rst).

1. Budget of the earlier design (``make mismatch-budget`` at 7f99941): the
   core array led the trimmed error (0.74 % worst alone), while the
   amplifier and the mirror took 44 % of the untrimmed variance and mostly
   trimmed out.
2. The design as built, with a larger pair and loads and degenerated mirror
   legs: the amplifier's V16 sigma fell from 0.69 to 0.42 % and the whole
   from 1.24 to 1.14 % (``make mismatch-budget`` on 2b66dee), but 200
   samples gave 1.024 % worst at typ_1p20V_27C and 1.165 % at
   fs_1p08V_125C, against 0.846 % and 1.179 % before. The mirror's V16
   sigma stayed at 0.47 %, because its 0.5/58 um source resistors add a
   mismatch of their own.
3. Sixteen npn13G2 a unit in place of nine, on a scratch copy of the core
   schematic, trim bench over 20 samples at typ_1p20V_27C with
   ``--schematic``: worst 0.863 % against 0.866 % with nine, sigma 0.194 %
   against 0.178 %, and the mean rose from 0.33 to 0.53 % because the new
   current density moved the design's own slope (R1 was not derived
   again). No gain showed within 20 samples.

Cause: the trimmed error is the part of each sample's slope over
temperature that one trim at 27 C cannot remove. It is spread over the core
array, the core resistors and the mirror, each a PTAT or a drifting
current ratio, so no single block's area brings the 200-sample tail under
0.75 %. The best figures, 1.024 % and 1.165 %, are listed in
signoff/pending.

42. Kick of one bias unit left the core held
============================================

The first hold for the enable mode tied N1 to ND, so the second stage ran
at its balanced current, and pulled one bias unit (32/2 um) from PG into a
diode replica of one mirror unit. On the 10 us ramp at slow_1p08V_m40C
(nominal sample, extracted core and mirror, the ramp deck run outside the
sign-off) the replica carried only the kick plus the mismatch between the
second stage (2.86 uA) and the sink (3.34 uA), 1.40 uA. The mirror then ran
at about a third of its current, the sense device never tripped, and VREF
stayed at 0.23 V with HOLDB low.

Fix: the second stage is parked by an open source switch (XS6) while N1 is
tied to ND, so the sink's whole current flows through the replica, and the
core starts near its running current. No other kick is left.

43. Hold released twice at the cold corners
===========================================

With the second stage parked, N1 was tied to ND by a 4/0.13 um PMOS. On the
same ramp at slow_1p08V_m40C N1 sat at 0.33 V against ND at 0.42 V when the
hold released, because the switch conducts in weak inversion with its gate
at ground. The second stage then sourced more than the sink, PG rose, node
A fell and HOLDB toggled five times before it stayed high. A transmission
gate fixed it (one release at every corner), but its NMOS stalled the
model bench's open-loop amplifier sweeps ("Dynamic gmin stepping failed",
then source stepping), which the bench refuses.

Fix: one PMOS of 40/0.13 um, gated by HOLDB itself. A switch gated by a
signal of the amplifier's own logic (HOLD through a second inverter)
stalled the same sweeps, because gmin stepping starts that logic near
ground, with N1 tied to ND.

44. Disabled current of 5.1 uA at the fast corner
=================================================

The first enable mode grounded NB and pulled PB, BS and PG to VDD. The
supply current with EN low was 5.1 uA at fast_1p32V_125C and 149 nA at
typ_1p20V_27C (DC operating point with EN at 0 V). The long NMOS on NB leak
about 0.22 uA a square at VGS = 0 at ff and 125 C, where their threshold is
28 mV (vth_tl of the vref bench), and the sink alone drew 3.6 uA from the PG
pull-up.

Fix: one 4/0.13 um switch at NF, the common source of the tail, the sink
and the degenerated bias units, opens with EN. NF then floats up by about
0.2 V and turns those devices off with negative VGS. XMB stays on ground,
since a diode from NF to a grounded NB leaked 0.57 uA around the switch.
Grounded by XMB through NF instead, NB floated up to VDD with NF, and after
EN rose the sink pulled PG down before the bias loop ran (bias_lead -0.03
us at fast_1p32V_125C), so NB is grounded by XDNB as well.

45. Floating replica node in the running state
==============================================

Released, the replica diode of the PG precharge carries no current. Left
floating, its nodes crept by leakage: the psrr bench's Newton point at
slow_1p08V_m40C moved them by 72 mV from the transient's state and printed
no figure, and the model bench's open-loop amplifier sweeps needed source
stepping. A source switch with a pull-down on the replica, and a 1 MOhm
rhigh tie, both left the stability bench's 1 ms transient at typ_1p20V_27C
running for more than five minutes.

Fix: XSRU ties the replica's gate and drain RD to VDD while HOLD is low,
and the psrr and stability benches seed RD, RR and NF with the other nets.

46. Hold toggling below the operating supply
============================================

On the 1 ms ramp the hold released while the supply was far below its
range, at 0.48 V at fs_1p08V_125C, where node A's Vbe at 125 C already gives
the sense device its current. Released, the second stage outran the sink,
which the replica's precharge had left in triode, so the core lost its
current and the hold was asserted again. HOLDB toggled 16 times between
0.475 and 0.497 V, and ngspice stopped with a time step too small on an
npn13G2 of the core (startup bench, nominal sample). A 2:1 hysteresis on
REL moved the failure to 0.81 V at slow_1p08V_m40C. A supply check that
pulled REL down hard, or a NOR on HOLDB, failed the same way at the
release, and a slow pull-down on REL left REL at the inverter's threshold,
where SU toggled 144 times at fs_1p08V_125C.

Fix: a supply check in vref_startup. A long PMOS from VDD, gated by tap A,
against 1.8 MOhm of rhigh gives UV, which enters SU's gate beside REL, so
the core is released only once VDD lies about one PMOS threshold above tap
A (0.96 V at slow_1p08V_m40C, 0.67 V at fast_1p32V_125C, 0.78 V at
fs_1p08V_125C), where the loop has its headroom. The same check holds the
core during a dip to 0.8 V at the cold corners, which removed the overshoot
after it (note 47).

The first CI run with the check (commit ba834f0) still stopped with a time
step too small at the release in 13 runs: ten 1 ms ramps at
slow_1p08V_m40C, fs_1p08V_125C and fs_1p08V_m40C, two restart runs and the
vref bench at fs_1p08V_m40C. Other solver settings (trtol, abstol, vntol,
trapezoidal integration) each left four to twelve of the 13 failing. A
HOLDB driver and HOLD inverter of L = 20 and 10 um, which spread the
release over about a microsecond, ran all 13 (the same decks and samples,
rerun outside the sign-off).

47. Start-up overshoot of 54 %
==============================

The hold sequence of the specified design pulled PG to ground while HOLDB
was low, so the mirror charged the 20 pF at full current, and after the
release the 1 uA tail slewed N1 and PG for several microseconds. VREF
peaked at 0.774 V (54 %) at slow_1p08V_m40C on the 10 us ramp (startup
bench at 5b3b006, nominal sample). Attempts at the mechanism:

1. A kick of one bias unit into a replica of a mirror unit, N1 tied to ND:
   the core stayed held at slow_1p08V_m40C (note 42).
2. The sink's whole current through the replica, the second stage parked
   by its source switch: 0 to 0.4 % on the 10 us ramp at the five corners,
   but 49 % after a 20 us dip to 0.8 V at slow_1p08V_m40C, 29 % on the
   1 ms ramp, and the hold toggled below the operating supply (note 46).
3. The same with the supply check of note 46: at most 12.4 % on the 10 us
   ramp (fs_1p08V_125C, where the replica carries the sink's 1.4 times
   larger current while the release waits for 0.78 V), and under 20 %
   after every restart case (scratch runs of the ramp and enable decks,
   nominal sample). The slower release of note 46 raised the 10 us ramp's
   overshoot at fs_1p08V_125C to 19 to 20 % (startup bench, two samples),
   and a replica of 1.27 mirror units in place of one brought it to 16 %
   (nominal sample).

Fix: attempt 3 with the larger replica. The overshoot of every start-up
and restart case is printed and held to its goal of 20 % (restart_overshoot
and startup_overshoot).

The goal that VREF never leaves its 1 % band after first reaching it is
missed in two places. At the hot corners the 10 us ramp passes through the
band before the loop takes over (up to 19.4 %, CI run at a69ceda). The
startup bench's run with NK held at 0 V dips by 11 to 25 % after NK is
released, because until then the amplifier ran on the injected bias, a
state that the start path of the bias never leaves it in on a ramp. Both
stay in signoff/pending.

48. Amplifier sweeps of the model bench without a start
=======================================================

The model bench sweeps the amplifier open loop, with HOLDB high, and solves
each sweep's first point by gmin stepping from zero. With the enable and
hold devices the first point failed at fs_1p08V_125C and fs_1p08V_m40C
(gmin and source stepping failed, CI run at ba834f0), and which device
removal or load made it converge changed from corner to corner.

Fix: the first point of each sweep is seeded through .nodeset with the
running state of the bias, the first stage and the output (N1 at VDD and
the output at ground for a railed input, both mid-way near balance). A
transient from zero in front of each sweep, tried first, did not finish
within 20 minutes at slow_1p08V_m40C (CI run at a69ceda). The bench still
refuses any gmin or source stepping warning.

49. HOLDB 17.5 mV below VDD at rest
===================================

With the 0.5/20 um pull-up of note 46, HOLDB rests 17.5 mV below VDD at
fast_1p32V_125C, against the goal of 5 mV (vref bench). The pull-up has
about 0.7 MOhm, and the gates of the hold switches and of the amplifier's
HOLD inverter leak about 24 nA there. The hold switches gated by HOLDB (the
N1 to ND tie and the replica's PMOS) then see a reverse VGS of about 0.5 V,
so no current reaches the signal path, which was the reason for the goal
when a PMOS from VDD held N1. Attempts:

1. A keeper PMOS gated by HOLDB's own inverse: below 0.45 V of supply on
   the 1 ms ramp at slow_1p08V_m40C it latched HOLDB high while SU held
   the core, and the solver stopped when XMHN took over at 0.47 V.
2. A keeper of 1/4 um that follows SU through two 0.5/4 um inverters, so
   it closes only after the release: HOLDB rested 1.8 mV below VDD at
   fast_1p32V_125C, but its late edge brought back the solver failure at
   the release on the 1 ms ramp at slow_1p08V_m40C, and with a stronger
   XMHN two of the 13 runs of note 46 failed again.

The goal stays in signoff/pending with its best figure.

50. Forced NK release stops the solver on some samples
======================================================

The start-up bench's run with NK held at 0 V releases it with a 100 ns edge.
At the nominal sample at fs_1p08V_m40C ngspice stopped with a time step too
small on the core's npn13G2 40 ns after the release (``make plots``, commit
a69ceda), while the 100 sample runs of CI at the same commit passed. A 2 us
release passed at the nominal sample but stopped sample 10 at the same
corner in CI (commit fb0d5dd). The 100 ns release stays, and the nominal
run at fs_1p08V_m40C is listed in signoff/pending.
