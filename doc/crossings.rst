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
psrr, startup and tempco benches, at commit 0851356 with uncommitted changes,
with every block taken from the netlist that the sign-off configuration names
for it. They were made on 2026-12-26 by the command below.

    python3 benches/crossings.py --section blocks --jobs 4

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
     - 0.4997
     - 52 (mirror_b)
     - 68.4
     - 43.0
     - 53.9
     - 27.1
     - 2e+05
     - 13.9
     - 0.4997
     - 14.3
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``tt_bcs_1p08V_125C``
     - 0.4986
     - 97 (tail)
     - 68.4
     - 45.0
     - 54.3
     - 27.4
     - 2e+05
     - 9.9
     - 0.4986
     - at -40 C
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``tt_bcs_1p32V_m40C``
     - 0.4991
     - 166 (tail)
     - 68.5
     - 59.5
     - 54.2
     - 29.7
     - 2.24e+05
     - 14.5
     - 0.4991
     - 6.6
     - ``psrr_worst`` (missed), ``psrr_1k_ac`` (missed)
     - none
   * - ``tt_bcs_1p32V_125C``
     - 0.4995
     - 100 (tail)
     - 68.3
     - 52.0
     - 54.5
     - 29.9
     - 2e+05
     - 8.5
     - 0.4995
     - at -40 C
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``tt_wcs_1p08V_m40C``
     - 0.5035
     - 57 (mirror_b)
     - 73.3
     - 43.3
     - 56.7
     - 27.9
     - 1.41e+05
     - 17.1
     - 0.5035
     - 10.9
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``tt_wcs_1p08V_125C``
     - 0.5044
     - 111 (tail)
     - 73.2
     - 45.5
     - 56.5
     - 28.7
     - 1.41e+05
     - 12.4
     - 0.5044
     - at -40 C
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``tt_wcs_1p32V_m40C``
     - 0.5029
     - 174 (tail)
     - 73.5
     - 58.9
     - 56.9
     - 30.3
     - 1.41e+05
     - 17.1
     - 0.5029
     - 28.8
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``tt_wcs_1p32V_125C``
     - 0.5053
     - 115 (tail)
     - 73.2
     - 52.3
     - 56.8
     - 30.8
     - 1.41e+05
     - 10.4
     - 0.5053
     - at -40 C
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``ss_bcs_1p08V_m40C``
     - 0.4998
     - 51 (mirror_b)
     - 69.1
     - 43.2
     - 53.8
     - 26.4
     - 2e+05
     - 24.1
     - 0.4998
     - 13.7
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``ss_bcs_1p08V_125C``
     - 0.4987
     - 75 (tail)
     - 69.9
     - 44.4
     - 54.4
     - 25.2
     - 2e+05
     - 10.4
     - 0.4987
     - at -40 C
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``ss_bcs_1p32V_m40C``
     - 0.4992
     - 138 (tail)
     - 69.1
     - 59.6
     - 54.0
     - 29.0
     - 2e+05
     - 18.9
     - 0.4992
     - 7.3
     - ``psrr_worst`` (missed), ``psrr_1k_ac`` (missed)
     - none
   * - ``ss_bcs_1p32V_125C``
     - 0.4996
     - 79 (tail)
     - 69.7
     - 52.1
     - 54.6
     - 28.7
     - 2e+05
     - 10.7
     - 0.4996
     - at -40 C
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``ss_wcs_1p08V_m40C``
     - 0.5036
     - 57 (mirror_b)
     - 73.8
     - 43.5
     - 56.5
     - 27.2
     - 1.26e+05
     - 27.7
     - 0.5036
     - 11.6
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``ss_wcs_1p08V_125C``
     - 0.5045
     - 90 (tail)
     - 74.4
     - 44.9
     - 56.6
     - 27.1
     - 1.26e+05
     - 11.3
     - 0.5045
     - at -40 C
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``ss_wcs_1p32V_m40C``
     - 0.5030
     - 147 (tail)
     - 74.0
     - 58.7
     - 56.7
     - 29.7
     - 1.41e+05
     - 21.6
     - 0.5030
     - 29.7
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``ss_wcs_1p32V_125C``
     - 0.5054
     - 94 (tail)
     - 74.4
     - 52.4
     - 56.9
     - 29.5
     - 1.26e+05
     - 9.7
     - 0.5054
     - at -40 C
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``ff_bcs_1p08V_m40C``
     - 0.4996
     - 53 (mirror_a)
     - 67.8
     - 43.1
     - 54.0
     - 27.8
     - 2e+05
     - 16.2
     - 0.4996
     - 16.1
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``ff_bcs_1p08V_125C``
     - 0.4983
     - 113 (tail)
     - 66.3
     - 45.2
     - 54.1
     - 29.1
     - 2.24e+05
     - 10.3
     - 0.4983
     - at -40 C
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``ff_bcs_1p32V_m40C``
     - 0.4990
     - 192 (tail)
     - 67.9
     - 61.0
     - 54.3
     - 30.4
     - 2.24e+05
     - 14.3
     - 0.4990
     - 6.0
     - ``psrr_worst`` (missed)
     - none
   * - ``ff_bcs_1p32V_125C``
     - 0.4993
     - 117 (tail)
     - 66.2
     - 50.4
     - 54.3
     - 31.3
     - 2.24e+05
     - 8.9
     - 0.4993
     - at -40 C
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``ff_wcs_1p08V_m40C``
     - 0.5034
     - 58 (mirror_a)
     - 72.9
     - 43.4
     - 56.8
     - 28.6
     - 1.41e+05
     - 20.8
     - 0.5034
     - 8.9
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``ff_wcs_1p08V_125C``
     - 0.5041
     - 127 (tail)
     - 71.5
     - 45.6
     - 56.3
     - 30.3
     - 1.58e+05
     - 12.6
     - 0.5042
     - at -40 C
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``ff_wcs_1p32V_m40C``
     - 0.5028
     - 200 (tail)
     - 73.0
     - 60.6
     - 57.0
     - 31.0
     - 1.41e+05
     - 18.4
     - 0.5028
     - 27.3
     - ``psrr_worst`` (missed)
     - none
   * - ``ff_wcs_1p32V_125C``
     - 0.5051
     - 131 (tail)
     - 71.5
     - 50.3
     - 56.6
     - 32.3
     - 1.58e+05
     - 10.6
     - 0.5052
     - at -40 C
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``sf_bcs_1p08V_m40C``
     - 0.4998
     - 52 (mirror_b)
     - 68.6
     - 42.6
     - 54.0
     - 27.2
     - 2e+05
     - 15.7
     - 0.4998
     - 13.5
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``sf_bcs_1p08V_125C``
     - 0.4988
     - 87 (tail)
     - 69.1
     - 46.2
     - 54.5
     - 27.4
     - 2e+05
     - 8.3
     - 0.4987
     - at -40 C
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``sf_bcs_1p32V_m40C``
     - 0.4991
     - 152 (tail)
     - 68.6
     - 58.3
     - 54.3
     - 29.8
     - 2e+05
     - 15.3
     - 0.4991
     - 6.7
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``sf_bcs_1p32V_125C``
     - 0.4995
     - 91 (tail)
     - 68.9
     - 53.3
     - 54.7
     - 29.8
     - 2e+05
     - 10.7
     - 0.4995
     - at -40 C
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``sf_wcs_1p08V_m40C``
     - 0.5036
     - 58 (mirror_b)
     - 73.5
     - 43.0
     - 56.8
     - 28.0
     - 1.26e+05
     - 19.4
     - 0.5036
     - 12.2
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``sf_wcs_1p08V_125C``
     - 0.5046
     - 102 (tail)
     - 73.8
     - 46.7
     - 56.8
     - 28.5
     - 1.41e+05
     - 10.3
     - 0.5046
     - at -40 C
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``sf_wcs_1p32V_m40C``
     - 0.5029
     - 161 (tail)
     - 73.6
     - 57.8
     - 57.1
     - 30.4
     - 1.41e+05
     - 17.6
     - 0.5029
     - 29.4
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``sf_wcs_1p32V_125C``
     - 0.5053
     - 106 (tail)
     - 73.7
     - 53.5
     - 57.1
     - 30.6
     - 1.41e+05
     - 9.3
     - 0.5053
     - at -40 C
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``fs_bcs_1p08V_m40C``
     - 0.4996
     - 52 (mirror_a)
     - 68.3
     - 43.6
     - 53.8
     - 27.0
     - 2e+05
     - 15.1
     - 0.4996
     - 15.7
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``fs_bcs_1p08V_125C``
     - 0.4983
     - 104 (tail)
     - 67.7
     - 43.8
     - 54.0
     - 27.3
     - 2.24e+05
     - 11.0
     - 0.4983
     - at -40 C
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``fs_bcs_1p32V_m40C``
     - 0.4991
     - 178 (tail)
     - 68.4
     - 61.5
     - 54.0
     - 29.6
     - 2.24e+05
     - 10.7
     - 0.4991
     - 6.6
     - ``psrr_worst`` (missed)
     - none
   * - ``fs_bcs_1p32V_125C``
     - 0.4994
     - 109 (tail)
     - 67.5
     - 50.5
     - 54.2
     - 30.1
     - 2.24e+05
     - 9.3
     - 0.4994
     - at -40 C
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``fs_wcs_1p08V_m40C``
     - 0.5034
     - 57 (mirror_a)
     - 73.2
     - 43.8
     - 56.5
     - 27.9
     - 1.41e+05
     - 18.1
     - 0.5034
     - 9.3
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``fs_wcs_1p08V_125C``
     - 0.5042
     - 114 (pair)
     - 72.6
     - 44.3
     - 56.3
     - 28.9
     - 1.58e+05
     - 13.5
     - 0.5043
     - at -40 C
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
     - none
   * - ``fs_wcs_1p32V_m40C``
     - 0.5028
     - 187 (tail)
     - 73.4
     - 60.5
     - 56.7
     - 30.3
     - 1.41e+05
     - 16.5
     - 0.5028
     - 28.2
     - ``psrr_worst`` (missed)
     - none
   * - ``fs_wcs_1p32V_125C``
     - 0.5052
     - 123 (tail)
     - 72.5
     - 50.7
     - 56.5
     - 31.1
     - 1.58e+05
     - 11.4
     - 0.5053
     - at -40 C
     - ``psrr_worst`` (missed), ``psrr_dc`` (missed), ``psrr_1k_ac`` (missed), ``line_regulation`` (missed)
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
