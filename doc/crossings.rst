===================================
Indigo-vref at the corner crossings
===================================

1. Crossings
============

Each block's shortest bench runs once on the nominal sample at every crossing
of MOS process (tt, ss, ff, sf, fs), passives (res, cap and hbt all bcs or all
wcs), supply (1.08 and 1.32 V) and temperature (-40 and 125 C), which makes 40
crossings. A crossing is named by process, passives, supply and temperature,
so ``fs_bcs_1p08V_125C`` is fs MOS with bcs passives at 1.08 V and 125 C. The
tempco bench sweeps temperature itself and runs at the -40 C crossings only.

The figures are those that ``signoff sim`` printed for the vref, stability,
psrr, startup and tempco benches, at commit 88b7e20 with uncommitted changes,
with every block taken from the netlist that the sign-off configuration names
for it. They were made on 2026-12-25 by the command below.

    python3 benches/crossings.py --jobs 6

2. Figures
==========

The table below gives the figures at each crossing, with the rows that signoff
printed as missed or not measured.

.. list-table::
   :header-rows: 1
   :widths: 12 5 5 5 5 5 5 5 5 5 5 14 8

   * - Crossing
     - VREF (V)
     - Least margin (mV)
     - Phase margin (deg)
     - PSRR 1 kHz (dB)
     - PSRR 10 MHz (dB)
     - Worst PSRR (dB)
     - Worst PSRR at (Hz)
     - Settling (us)
     - VREF at end (V)
     - Box tempco (ppm/C)
     - Rows missed or not measured
     - Non-zero exits
   * - ``tt_bcs_1p08V_m40C``
     - 0.5016
     - 142 (tail)
     - 75.9
     - 44.7
     - 51.4
     - 15.3
     - 2.51e+05
     - 5.0
     - 0.5016
     - 16.5
     - none
     - none
   * - ``tt_bcs_1p08V_125C``
     - 0.5003
     - 76 (tail)
     - 79.6
     - 44.1
     - 52.9
     - 14.9
     - 2.24e+05
     - 2.5
     - 0.5003
     - at -40 C
     - none
     - none
   * - ``tt_bcs_1p32V_m40C``
     - 0.5009
     - 139 (tail)
     - 76.9
     - 54.4
     - 52.4
     - 18.7
     - 3.16e+05
     - 3.6
     - 0.5009
     - 4.3
     - none
     - none
   * - ``tt_bcs_1p32V_125C``
     - 0.5013
     - 70 (tail)
     - 80.1
     - 51.3
     - 53.4
     - 17.1
     - 2.51e+05
     - 2.5
     - 0.5013
     - at -40 C
     - none
     - none
   * - ``tt_wcs_1p08V_m40C``
     - 0.5053
     - 157 (tail)
     - 81.2
     - 43.6
     - 53.1
     - 15.8
     - 1.78e+05
     - 9.0
     - 0.5053
     - 6.1
     - none
     - none
   * - ``tt_wcs_1p08V_125C``
     - 0.5058
     - 102 (tail)
     - 84.1
     - 44.4
     - 54.6
     - 15.8
     - 1.41e+05
     - 3.8
     - 0.5058
     - at -40 C
     - none
     - none
   * - ``tt_wcs_1p32V_m40C``
     - 0.5045
     - 155 (tail)
     - 83.3
     - 52.3
     - 53.7
     - 17.5
     - 1.58e+05
     - 7.5
     - 0.5045
     - 25.9
     - none
     - none
   * - ``tt_wcs_1p32V_125C``
     - 0.5066
     - 99 (tail)
     - 85.4
     - 50.6
     - 54.9
     - 17.8
     - 1.58e+05
     - 4.1
     - 0.5067
     - at -40 C
     - none
     - none
   * - ``ss_bcs_1p08V_m40C``
     - 0.5017
     - 113 (tail)
     - 76.3
     - 44.8
     - 51.2
     - 15.0
     - 2.82e+05
     - 4.4
     - 0.5017
     - 15.9
     - none
     - none
   * - ``ss_bcs_1p08V_125C``
     - 0.5004
     - 51 (tail)
     - 79.8
     - 43.5
     - 52.6
     - 13.7
     - 2.24e+05
     - 2.8
     - 0.5004
     - at -40 C
     - none
     - none
   * - ``ss_bcs_1p32V_m40C``
     - 0.5010
     - 110 (tail)
     - 77.5
     - 54.2
     - 52.2
     - 18.1
     - 2.82e+05
     - 3.2
     - 0.5010
     - 5.2
     - none
     - none
   * - ``ss_bcs_1p32V_125C``
     - 0.5014
     - 44 (tail)
     - 80.3
     - 51.0
     - 53.2
     - 16.1
     - 2.24e+05
     - 2.7
     - 0.5014
     - at -40 C
     - none
     - none
   * - ``ss_wcs_1p08V_m40C``
     - 0.5053
     - 128 (tail)
     - 81.1
     - 43.6
     - 52.9
     - 15.1
     - 1.58e+05
     - 8.4
     - 0.5053
     - 6.0
     - none
     - none
   * - ``ss_wcs_1p08V_125C``
     - 0.5058
     - 78 (tail)
     - 83.6
     - 43.6
     - 54.4
     - 14.3
     - 1.41e+05
     - 4.2
     - 0.5058
     - at -40 C
     - none
     - none
   * - ``ss_wcs_1p32V_m40C``
     - 0.5045
     - 126 (tail)
     - 83.3
     - 52.0
     - 53.5
     - 18.0
     - 1.78e+05
     - 7.0
     - 0.5045
     - 26.3
     - none
     - none
   * - ``ss_wcs_1p32V_125C``
     - 0.5067
     - 74 (tail)
     - 85.0
     - 49.9
     - 54.8
     - 16.4
     - 1.41e+05
     - 4.5
     - 0.5067
     - at -40 C
     - none
     - none
   * - ``ff_bcs_1p08V_m40C``
     - 0.5016
     - 163 (mirror_b)
     - 75.5
     - 44.7
     - 51.7
     - 16.4
     - 2.82e+05
     - 5.2
     - 0.5016
     - 16.1
     - none
     - none
   * - ``ff_bcs_1p08V_125C``
     - 0.5004
     - 98 (tail)
     - 80.2
     - 44.7
     - 53.1
     - 16.4
     - 2.51e+05
     - 2.3
     - 0.5004
     - at -40 C
     - none
     - none
   * - ``ff_bcs_1p32V_m40C``
     - 0.5009
     - 166 (tail)
     - 76.5
     - 55.1
     - 52.7
     - 19.2
     - 3.16e+05
     - 3.8
     - 0.5009
     - 4.7
     - none
     - none
   * - ``ff_bcs_1p32V_125C``
     - 0.5013
     - 89 (stage2)
     - 79.8
     - 50.7
     - 53.7
     - 18.3
     - 2.51e+05
     - 2.3
     - 0.5013
     - at -40 C
     - none
     - none
   * - ``ff_wcs_1p08V_m40C``
     - 0.5053
     - 168 (mirror_b)
     - 81.1
     - 43.6
     - 53.3
     - 16.4
     - 1.78e+05
     - 9.3
     - 0.5053
     - 7.1
     - none
     - none
   * - ``ff_wcs_1p08V_125C``
     - 0.5058
     - 121 (stage2)
     - 84.8
     - 45.0
     - 54.8
     - 17.7
     - 1.58e+05
     - 3.5
     - 0.5060
     - at -40 C
     - none
     - none
   * - ``ff_wcs_1p32V_m40C``
     - 0.5045
     - 183 (tail)
     - 83.5
     - 53.0
     - 53.9
     - 18.5
     - 1.78e+05
     - 7.8
     - 0.5045
     - 26.8
     - none
     - none
   * - ``ff_wcs_1p32V_125C``
     - 0.5067
     - 105 (stage2)
     - 86.0
     - 50.2
     - 55.1
     - 19.6
     - 1.58e+05
     - 3.7
     - 0.5069
     - at -40 C
     - none
     - none
   * - ``sf_bcs_1p08V_m40C``
     - 0.5018
     - 128 (tail)
     - 76.1
     - 44.1
     - 51.4
     - 15.6
     - 2.82e+05
     - 5.3
     - 0.5018
     - 15.5
     - none
     - none
   * - ``sf_bcs_1p08V_125C``
     - 0.5006
     - 65 (tail)
     - 79.8
     - 45.0
     - 52.8
     - 14.4
     - 2.24e+05
     - 2.7
     - 0.5006
     - at -40 C
     - none
     - none
   * - ``sf_bcs_1p32V_m40C``
     - 0.5010
     - 125 (tail)
     - 77.1
     - 53.7
     - 52.4
     - 18.5
     - 2.82e+05
     - 3.9
     - 0.5010
     - 5.1
     - none
     - none
   * - ``sf_bcs_1p32V_125C``
     - 0.5014
     - 58 (tail)
     - 80.2
     - 51.9
     - 53.4
     - 16.7
     - 2.51e+05
     - 2.6
     - 0.5014
     - at -40 C
     - none
     - none
   * - ``sf_wcs_1p08V_m40C``
     - 0.5054
     - 143 (tail)
     - 81.1
     - 43.1
     - 53.1
     - 15.5
     - 1.58e+05
     - 9.4
     - 0.5054
     - 7.2
     - none
     - none
   * - ``sf_wcs_1p08V_125C``
     - 0.5060
     - 92 (tail)
     - 83.9
     - 45.0
     - 54.6
     - 15.1
     - 1.41e+05
     - 4.5
     - 0.5060
     - at -40 C
     - none
     - none
   * - ``sf_wcs_1p32V_m40C``
     - 0.5046
     - 141 (tail)
     - 83.3
     - 51.8
     - 53.8
     - 18.2
     - 1.78e+05
     - 7.8
     - 0.5046
     - 26.8
     - none
     - none
   * - ``sf_wcs_1p32V_125C``
     - 0.5068
     - 88 (tail)
     - 86.0
     - 50.9
     - 55.0
     - 16.6
     - 1.41e+05
     - 4.5
     - 0.5068
     - at -40 C
     - none
     - none
   * - ``fs_bcs_1p08V_m40C``
     - 0.5015
     - 155 (tail)
     - 75.8
     - 45.4
     - 51.4
     - 16.0
     - 2.82e+05
     - 4.3
     - 0.5015
     - 17.2
     - none
     - none
   * - ``fs_bcs_1p08V_125C``
     - 0.5001
     - 86 (tail)
     - 79.4
     - 43.2
     - 52.9
     - 15.4
     - 2.24e+05
     - 2.2
     - 0.5001
     - at -40 C
     - none
     - none
   * - ``fs_bcs_1p32V_m40C``
     - 0.5008
     - 152 (tail)
     - 76.7
     - 55.3
     - 52.5
     - 18.8
     - 3.16e+05
     - 3.1
     - 0.5008
     - 4.1
     - none
     - none
   * - ``fs_bcs_1p32V_125C``
     - 0.5011
     - 80 (tail)
     - 80.0
     - 50.5
     - 53.4
     - 17.5
     - 2.51e+05
     - 2.4
     - 0.5011
     - at -40 C
     - none
     - none
   * - ``fs_wcs_1p08V_m40C``
     - 0.5052
     - 167 (mirror_b)
     - 81.0
     - 44.1
     - 53.1
     - 15.9
     - 1.78e+05
     - 8.2
     - 0.5052
     - 5.4
     - none
     - none
   * - ``fs_wcs_1p08V_125C``
     - 0.5056
     - 112 (tail)
     - 84.2
     - 43.7
     - 54.6
     - 16.5
     - 1.41e+05
     - 2.7
     - 0.5057
     - at -40 C
     - none
     - none
   * - ``fs_wcs_1p32V_m40C``
     - 0.5044
     - 169 (tail)
     - 83.3
     - 53.0
     - 53.7
     - 18.7
     - 1.78e+05
     - 6.8
     - 0.5044
     - 25.5
     - none
     - none
   * - ``fs_wcs_1p32V_125C``
     - 0.5065
     - 109 (tail)
     - 85.5
     - 50.1
     - 54.9
     - 18.5
     - 1.58e+05
     - 3.7
     - 0.5067
     - at -40 C
     - none
     - none

The least margin is the smallest of the vref bench's ``sat_`` figures (VDS -
VDSAT - 50 mV), with its device group in brackets. A cell reading failed
belongs to a run that printed no readable figures line. ``signoff sim`` ends
with a non-zero status when it misses a row or when a run fails, and the last
column names those runs with their status. The ``startup_state``,
``startup_time`` and ``vref_untrimmed_typ`` rows are restricted by the limits
to locked corners, which leaves them out at crossings.

3. Trimmed error at the process and passive pairs
=================================================

The trim bench trims each sample once at 27 C and 1.2 V and then measures VREF
at the picked code over -40 to 125 C and 1.08 to 1.32 V. It sets supply and
temperature itself, so of a crossing only the MOS process and the passives
bear on it. Each of the 10 pairs of process and passives therefore runs at its
crossing at 1.08 V and 125 C (``fs_bcs_1p08V_125C`` for fs MOS with bcs
passives), whose supply and temperature play no part. Every pair runs 20
mismatch samples with the fixed seeds 1 to 20.

The worst error of each sample is the ``vref_trimmed`` value (figure
trim.error_pct) in the run's ``spec/values.csv``, and the picked code and the
predicted worst error come from the sample's own log, where the error printed
must agree with it. The runs were made at commit 74662c1 with uncommitted
changes, with every block taken from the netlist that the sign-off
configuration names for it, on 2026-12-25 by the command below.

    python3 benches/crossings.py --section trim --jobs 4

The table below gives the spread of the worst error after trim over the
samples of each pair, against the 2 % row ``vref_trimmed`` and the 1 % stretch
row ``vref_trimmed_1pct``.

.. list-table::
   :header-rows: 1
   :widths: 5 6 14 6 7 6 6 6 9 25 4

   * - MOS
     - Passives
     - Crossing
     - Samples
     - Worst error (%)
     - Mean (%)
     - Sigma (%)
     - Codes
     - Predicted less measured (%)
     - Rows missed or not measured
     - Exit
   * - tt
     - bcs
     - ``tt_bcs_1p08V_125C``
     - 20
     - 0.676
     - 0.436
     - 0.152
     - 11 to 24
     - -0.53 to -0.02
     - none
     - 0
   * - tt
     - wcs
     - ``tt_wcs_1p08V_125C``
     - 20
     - 0.893
     - 0.467
     - 0.182
     - 9 to 21
     - -0.75 to -0.08
     - none
     - 0
   * - ss
     - bcs
     - ``ss_bcs_1p08V_125C``
     - 20
     - 1.033
     - 0.449
     - 0.198
     - 11 to 24
     - -0.70 to -0.03
     - ``vref_trimmed_1pct`` (missed, stretch, 1 of 20 samples)
     - 0
   * - ss
     - wcs
     - ``ss_wcs_1p08V_125C``
     - 20
     - 0.905
     - 0.473
     - 0.181
     - 9 to 21
     - -0.75 to -0.07
     - none
     - 0
   * - ff
     - bcs
     - ``ff_bcs_1p08V_125C``
     - 20
     - 0.723
     - 0.453
     - 0.163
     - 11 to 24
     - -0.55 to -0.03
     - none
     - 0
   * - ff
     - wcs
     - ``ff_wcs_1p08V_125C``
     - 20
     - 0.889
     - 0.472
     - 0.197
     - 9 to 21
     - -0.77 to -0.09
     - none
     - 0
   * - sf
     - bcs
     - ``sf_bcs_1p08V_125C``
     - 20
     - 0.680
     - 0.424
     - 0.150
     - 11 to 24
     - -0.51 to -0.03
     - none
     - 0
   * - sf
     - wcs
     - ``sf_wcs_1p08V_125C``
     - 20
     - 0.898
     - 0.467
     - 0.179
     - 9 to 21
     - -0.75 to -0.08
     - none
     - 0
   * - fs
     - bcs
     - ``fs_bcs_1p08V_125C``
     - 20
     - 0.722
     - 0.455
     - 0.162
     - 11 to 24
     - -0.56 to -0.03
     - none
     - 0
   * - fs
     - wcs
     - ``fs_wcs_1p08V_125C``
     - 20
     - 0.889
     - 0.477
     - 0.194
     - 9 to 21
     - -0.76 to -0.07
     - none
     - 0

The mean and sigma are taken over the worst errors of the samples, sigma with
n - 1. The codes column gives the least and the greatest code picked, and the
prediction column the range of the model's predicted worst error less the
measured one. The rows are those that ``signoff sim`` printed as missed or not
measured, with the number of samples outside the limit, and the exit is its
status, which is non-zero when a binding row is missed or a run fails. A pair
reads failed when its row lines, its values or a sample's log cannot all be
read.
