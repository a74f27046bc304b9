=======================================
Indigo-vref 0.500 V reference datasheet
=======================================

1. Description
==============

Indigo-vref is a trimmed 0.500 V current-mode bandgap reference macro for IHP
SG13G2. It runs from a 1.08 to 1.32 V core supply over -40 to 125 C and is
trimmed once, at 27 C and 1.2 V, by a static 5-bit code on pins. It holds no
clocked logic.

The core is the Banba circuit. An error amplifier holds the core nodes A and
B at the same voltage. Node A carries one unit of npn13G2 devices and R1A,
node B carries R0 in series with eight units and R1B, so each leg of the
PMOS mirror carries Vbe1/R1 + dVbe/R0. Two units of that current flow in the
trim ladder R3, and

    VREF = 2 R3(code) (Vbe1/R1 + dVbe/R0),   dVbe = (kT/q) ln 8

R0, R1 and every ladder segment are rppd, so VREF depends on resistor ratios
only. The core nodes sit at one Vbe, which lets the circuit run below 1.2 V.

The block diagram is shown below.

::

    VDD ─┬────────┬─────────┬──────────┬─────────────── VDD
       Cbyp     MP_A      MP_B     MP_OUT x2                 vref_mirror
         └─ PG ───┴─────────┴──────────┘
            ▲     │A        │B         └─ 2.6k ─ VREF ── vref_trim (R3, TRIM4..0)
            │   9Q ∥ R1A  R0+72Q ∥ R1B                       vref_core
            │     │TA       │TB
            ├── vref_amp (INP = TB, INN = TA, self-biased, HOLDB, EN)
            └── vref_startup (npn sense on A, HOLDB)

Each mirror unit has 30 kOhm of rppd in its source, which cuts its flicker
noise and threshold mismatch by about 3. The amplifier is biased by a
self-biased loop of about 1 uA whose current moves by 1.7 %/V of VDD.

2. Pins
=======

The macro's cell indigo_vref has the pins below.

========  =========  ====================================================
Pin       Direction  Function
========  =========  ====================================================
VDD       supply     1.08 to 1.32 V
VSS       supply     ground
VREF      output     0.500 V after trim, 20 pF cap_cmim to VSS
EN        input      enable, CMOS level, high for on
TRIM0..4  input      static trim code, CMOS levels, TRIM4 the MSB
========  =========  ====================================================

The macro is instantiated as below, with the 20 pF output capacitor that every
figure of this datasheet assumes.

::

    XREF VDD VSS VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 indigo_vref
    XCL  VREF VSS cap_cmim w=115u l=115u

3. Electrical characteristics
=============================

The table below gives each figure at the five sign-off corners. The typical
value is that of typ_1p20V_27C, and minimum and maximum are taken over the
five corners and, where the row has them, over 20 fixed-seed mismatch samples
at each corner. For such rows the typical column gives the range over the
typical corner's samples. The corners are typ_1p20V_27C (tt, 1.20 V, 27 C),
slow_1p08V_m40C (ss, wcs passives, 1.08 V, -40 C), fast_1p32V_125C (ff, bcs,
1.32 V, 125 C), fs_1p08V_125C and fs_1p08V_m40C (fs, bcs, 1.08 V). Every
figure comes from the whole ``signoff run`` of ``make test`` on a clean clone
at commit a69ceda (2026-12-26), and the model rows from the run at
commit fb0d5dd, whose model bench is the present one. The output resistance
comes from the typical model card of the run at commit 297287e, since the
trim ladder has not changed. The source column says how the circuit was
simulated:

* extracted: vref_core and vref_mirror from their drawn layouts (Magic,
  capacitance only), vref_amp, vref_trim and vref_startup on their
  schematics, which carry estimated wire loads;
* schematic: every block on its schematic;
* model: the Verilog-A model with the parameters that the model bench fitted
  from block runs at that corner.

========================================  ========================  ======  ===============  ======  =======  =========
Parameter                                 Conditions                Min     Typ              Max     Unit     Source
========================================  ========================  ======  ===============  ======  =======  =========
VREF before trim                          code 16                   0.4997  0.5018           0.5039  V        extracted
Worst error after trim                    20 samples                0.11    0.11 to 0.82     0.82    %        extracted
Predicted less measured worst error       20 samples                -0.63   -0.62 to 0.06    0.06    %        model
Box tempco                                code 16, -40 to 125 C     5.5     14.6             20.2    ppm/C    extracted
PSRR at DC                                10 mV step of VDD         43.2    68.9             68.9    dB       extracted
Line regulation                           10 mV step of VDD         -1.38   0.07             0.75    %/V      extracted
PSRR at 1 kHz                             20 pF on VREF             42.6    63.2             63.2    dB       extracted
PSRR at 10 MHz                            20 pF on VREF             53.7    55.8             56.5    dB       extracted
Least PSRR, 10 Hz to 100 MHz              at 126 to 224 kHz         25.5    26.9             28.9    dB       extracted
Output noise density                      1 kHz                     619     717              753     nV/rtHz  extracted
Output noise                              0.1 to 10 Hz              26.3    28.9             31.7    uVrms    extracted
Phase margin                              loop broken at PG         66.6    71.9             73.8    deg      extracted
Start-up time to 1 %                      from ramp start, 20 smp.  11.2    13.1 to 13.4     16.7    us       extracted
VREF at the end of start-up runs          20 samples                0.486   0.491 to 0.514   0.515   V        extracted
Overshoot of the supply ramps             20 samples, of final      0.7     3.3 to 4.4       19.4    %        extracted
Restart time to 1 %                       worst case, 20 samples    11.2    13.0 to 13.4     16.6    us       extracted
Overshoot after a restart                 worst case, 20 samples    0.0     2.2 to 6.7       19.4    %        extracted
Enable time to 1 %                        EN rising, supply up      4.8     5.5              7.5     us       extracted
VREF fall to 10 mV                        EN falling                4.3     5.3              6.4     us       extracted
Supply current, EN low                    typ and fast only         14.8    14.8             260.9   nA       extracted
Supply current                            typ only                  -       27.0             -       uA       extracted
Offset between the core nodes, VB - VA                              0.06    0.18             0.35    mV       extracted
Trim step, smallest and largest           trim ladder alone         0.334   0.383 to 0.390   0.407   %        schematic
Output resistance, R3 at code 16          27 C                      61.6    68.4             75.2    kOhm     model
Model against transistors                 8 T, 5 codes, 3 VDD       0.34    0.35             0.37    mV       model
Amplifier offset at the taps              27 C, 1.2 V               0.07    0.10             0.11    mV       model
========================================  ========================  ======  ===============  ======  =======  =========

The trimmed error is the worst of ``|VREF / 0.500 V - 1|`` over -40, -10, 27, 60,
90 and 125 C and 1.08, 1.2 and 1.32 V after one trim at 27 C and 1.2 V. The
trim row is judged at four corners, because its bench sweeps temperature and
supply itself and fs_1p08V_m40C would repeat fs_1p08V_125C. The PSRR at
1 kHz is read from a 1 kHz supply ripple in a transient that starts from
zero, and the AC beside it agrees within 0.04 dB. The least PSRR comes from
the AC after an operating point seeded from the running state, and a ripple
transient at its frequency agrees within 0.003 dB. The start-up time runs
from the start of a 10 us supply ramp to VREF within 1 % of its final value.

3.1 Output noise
----------------

The noise bench runs ngspice's noise analysis on VREF with 20 pF on it, at
the operating point seeded from the running state, on the Sparse solver. The
table below gives the density and the rms at the five corners, from the run
of section 3. The first-stage loads XM3 and XM4 and the input pair lead at
1 kHz at every corner.

===============  ==========  ===========  =============  ============  ================
Corner           10 Hz       1 kHz        100 kHz        0.1 to 10 Hz  10 Hz to 100 kHz
===============  ==========  ===========  =============  ============  ================
typ_1p20V_27C    4294        717          414            28.9          168
slow_1p08V_m40C  4128        682          344            27.8          153
fast_1p32V_125C  4450        730          475            30.0          176
fs_1p08V_125C    4697        753          479            31.7          180
fs_1p08V_m40C    3901        619          395            26.3          147
===============  ==========  ===========  =============  ============  ================

Densities are in nV/rtHz and rms figures in uVrms. The rms from 0.1 to 10 Hz
is about one sixth of the peak-to-peak value, so 28.9 uVrms is about
174 uVpp.

4. Typical curves
=================

The curves below are drawn by ``make plots`` (doc/plots.py) from bench runs
at commit fb0d5dd, whose circuit is that of section 3, with vref_core and
vref_mirror extracted. Two are older: VREF against the trim code, from the
model bench at commit 0851356, and the trimmed error, read from
``make mismatch-200`` at commit 2b66dee, both before the enable mode was
added.

VREF at code 16 over temperature is shown below at the five corners. The fs
corners differ only in the temperature at which the other benches run, so
they give one curve.

.. image:: vref_temperature.png

VREF against the trim code at 27 C and 1.2 V is shown below, model against
transistors, at typ_1p20V_27C.

.. image:: vref_code.png

The supply rejection at VREF is shown below, from the AC analysis at the
operating point seeded from a 1 ms transient.

.. image:: psrr_frequency.png

The loop gain, broken at PG by Tian's method, is shown below.

.. image:: loop_gain.png

The output noise density at VREF is shown below.

.. image:: noise_density.png

The start-up after a 10 us supply ramp is shown below. While HOLDB is low,
PG is precharged to a replica of its running VSG, so VREF rises towards its
final value with the output capacitor's time constant. At the hot corners
the replica carries about 1.1 times the running current while the supply
check waits for the loop's headroom, and VREF rises up to 16 % above its
final value (fs_1p08V_125C) before the loop takes over.

.. image:: startup.png

The worst trimmed error of each of 200 mismatch samples is shown below at
typ_1p20V_27C and fs_1p08V_125C. The worst is 1.024 % and 1.165 %, and the
sigma 0.17 % and 0.20 %. The mismatch budget by block is in the design
review (doc/design_review.rst section 9): the core array leads the error
after trim.

.. image:: trim_error.png

5. Trim procedure
=================

The part is trimmed once, at 27 C and 1.2 V, on the tester:

1. Apply code 16 (TRIM4 high, TRIM3 to TRIM0 low), wait for VREF to settle,
   and measure it (V16).
2. For each code, scale V16 by R3(code)/R3(16) from the table below, and pick
   the code whose value lies nearest 0.500 V. A tie goes to the higher code.
3. Write the code into the trim register.

The residual error at the trim point is V16 R3(code)/R3(16)/0.500 - 1. Over
temperature and supply the procedure predicts VREF as V16 times the model's
VREF at that point and code, over the model's VREF at 27 C, 1.2 V and code
16, with the typical card model/indigo_vref_typ.lib. The prediction carries
the design's own slopes and no sample's mismatch, so it reads low by the
sample's mismatch slope (row trim prediction in section 3).

The step table below gives R3(code)/R3(16) - 1 in percent, from the typical
card, whose steps come from the ladder's block run at 27 C and 1.2 V. The
ideal column gives the same for the law 1 + 0.0039 (code - 15.5).

====  =====  =========  ======  ====  =====  =========  ======
Code  Bits   Card (%)   Ideal   Code  Bits   Card (%)   Ideal
====  =====  =========  ======  ====  =====  =========  ======
0     00000     -6.185  -6.228  16    10000     +0.000  +0.000
1     00001     -5.798  -5.839  17    10001     +0.387  +0.389
2     00010     -5.411  -5.449  18    10010     +0.773  +0.778
3     00011     -5.025  -5.060  19    10011     +1.160  +1.168
4     00100     -4.636  -4.671  20    10100     +1.549  +1.557
5     00101     -4.249  -4.282  21    10101     +1.936  +1.946
6     00110     -3.862  -3.892  22    10110     +2.322  +2.335
7     00111     -3.476  -3.503  23    10111     +2.709  +2.725
8     01000     -3.090  -3.114  24    11000     +3.095  +3.114
9     01001     -2.703  -2.725  25    11001     +3.481  +3.503
10    01010     -2.317  -2.335  26    11010     +3.868  +3.892
11    01011     -1.930  -1.946  27    11011     +4.255  +4.282
12    01100     -1.541  -1.557  28    11100     +4.644  +4.671
13    01101     -1.154  -1.168  29    11101     +5.030  +5.060
14    01110     -0.768  -0.778  30    11110     +5.417  +5.449
15    01111     -0.381  -0.389  31    11111     +5.804  +5.839
====  =====  =========  ======  ====  =====  =========  ======

6. Application notes
====================

6.1 Output resistance and load
------------------------------

VREF is the output leg's current into R3, so the macro's output resistance is
R3 itself, 68.4 kOhm at code 16 (typical card). A load current I lowers
VREF by I R3, which is 0.2 % for 15 nA. Drive only gates or a buffer from
VREF. A resistive load present at trim is trimmed out at 27 C, and its
temperature slope is not.

6.2 Output capacitor
--------------------

The 20 pF cap_cmim on VREF is part of the design. With R3 it forms the
output pole near 120 kHz, which sets the PSRR above the loop's bandwidth and
the 10 MHz figure. The stability and PSRR figures of section 3 are taken
with it in place.

6.3 Start-up
------------

The supply may ramp from zero with every node at zero. The amplifier's bias
loop starts first, by its own injection into both sides of the loop, and
does not need the core. While the core is off, the start-up holds HOLDB low.
The amplifier's second stage is then parked with its source switch open and
N1 tied to ND, and the sink's current flows through a replica of one mirror
unit switched onto PG, so PG sits near its running level and the core
starts near its final current. Node A rises, and once the supply lies about
one PMOS threshold above tap A, where the loop has its headroom, the start-up
releases HOLDB, the replica lets go and the second stage takes over at its
balanced current. The release comes at 0.96 V at slow_1p08V_m40C and 0.67 V
at fast_1p32V_125C on a slow ramp. The trim pins are read continuously and may be written after the supply is
up.

6.4 Enable and restart
----------------------

EN low turns the macro off. The amplifier's NMOS lose their common source
switch and their bias node is grounded, PG is pulled to VDD, the mirror and
the core carry no current, and VREF falls through R3 and the output
capacitor. Only leakage flows from VDD, and no gate is left floating. The
trim pins may sit at either level while EN is low. When EN rises with the
supply up, the start-up sequence of section 6.3 runs again from a
discharged state. A short EN pulse and a supply dip return through the same
sequence. A dip below the supply check's threshold asserts the hold again,
so the core waits in its precharged state and restarts when the supply
returns. A circuit that samples VREF must wait the restart time of section 3
after EN rises or after a brown-out.

6.5 Supply rejection between 50 kHz and 1 MHz
---------------------------------------------

Between the loop's bandwidth and the frequency where the output capacitor
takes over, supply ripple passes to VREF with little rejection. The least
PSRR over 10 Hz to 100 MHz is given in section 3 with its frequency. Supply
noise in that band must be filtered before the macro.

7. Layout
=========

The core and the mirror are drawn. Their sizes and the positions of their
port labels, relative to each cell's origin, are given below from
``make gds`` at commit 76d7c96. The amplifier, trim ladder and start-up are
simulated on their schematics and are not drawn, so the macro's area is not
given.

===========  ======================  ====  ========  ================
Cell         Size (um)               Pin   Layer     Label at (um)
===========  ======================  ====  ========  ================
vref_core    125.7 x 129.0           A     Metal3    (27.98, 33.37)
\                                    B     Metal3    (29.20, 34.57)
\                                    TA    Metal2    (45.30, 30.07)
\                                    TB    Metal2    (46.70, 31.27)
\                                    VSS   Metal1    (-3.00, 57.59)
vref_mirror  118.9 x 58.3            VDD   Metal2    (3.84, -1.50)
\                                    DA    Metal2    (3.84, -6.30)
\                                    DB    Metal2    (3.84, -7.50)
\                                    PG    Metal1    (37.90, 11.53)
\                                    DOUT  Metal1    (11.28, -10.70)
\                                    VSS   Metal1    (0.50, -23.70)
===========  ======================  ====  ========  ================

.. image:: vref_core_layout.png

.. image:: vref_mirror_layout.png

8. Model
========

model/indigo_vref.va computes VREF(T, VDD, code) from the circuit's
equation. Its ports are those of the macro. It contains:

* the core current Vbe1/R1 + (dVbe + g Vos/tap)/R0, where Vbe1(T) follows
  vgap - (vgap - vbe) T/Tref - xti UT ln(T/Tref), dVbe is
  (ndvbe + ndvbe_tc dT) UT ln 8, R0 and R1 drift with r_tc1 and r_tc2, and
  Vos is the amplifier's offset at the taps with its temperature and supply
  terms;
* the output current as the mirror ratio, with its temperature and supply
  terms, times that current, times 1 + slope (Vbe1 - VREF) for the output
  leg's VDS against the core legs', with the slope's own temperature and
  supply terms;
* R3 as the ladder's code-0 value plus its five measured steps, with rppd
  drift and the switches' drift;
* a current source into R3 at VREF, so that a load moves VREF as it moves the
  macro, and the supply current;
* the enable state: with EN below half the supply the output current is
  zero, so VREF relaxes through R3, and the supply current is idd_off.

The model bench fits every parameter at a corner from DC runs of the blocks:
one core resistor unit over temperature, the core with equal currents forced
into A and B, the mirror with its drains held, the amplifier open loop with
its input swept about the taps until its output meets the mirror's PG, and
the ladder at the output current. It takes idd_off from a 40 us transient of
the whole macro with EN low. It then runs the whole macro on
transistors and the model at eight temperatures from -40 to 125 C, codes 0,
8, 16, 24 and 31 and 1.08, 1.2 and 1.32 V, and prints the worst difference
and every parameter.

The model is compiled by ``make model`` and loaded by ngspice's ``osdi``
command. It holds the macro's settled state: it has no start-up, no noise and
no dynamics besides the load's own, and it is fitted for 1.08 to 1.32 V and
-40 to 125 C only.
