* waveform_signals: VREF, supply, hold and bias with known figures

* ==============================================================================
* waveform_signals.sp    Known waveforms for the settling measurements
* ==============================================================================

.param final   = 0.5
.param t0      = 10u
.param tau     = 5u
.param ring    = 0
.param depth   = 0
.param tdip    = 80u
.param wdip    = 2u
.param tfall   = 150u
.param taufall = 4u
.param thold   = 30u
.param tbias   = 25u
.param tblip   = 5u

* ------------------------------------------------------------------------------
* Supply with a load of 20 nA and a 100 kHz ripple of 10 nA
* ------------------------------------------------------------------------------

VSUP  SUP 0 PWL(0 0 10u 1.2)
RSUP  SUP VDD 10
BLD   VDD 0 I = 20n + 10n*sin(6.283185307e5*time)

* ------------------------------------------------------------------------------
* VREF
* ------------------------------------------------------------------------------

* Approach from zero after t0, with ringing of frequency ring, a trapezoid of
* depth times the final value at tdip (a dip when depth is positive), flat
* within wdip/2 and gone at wdip, and a decay from tfall
BREF  VREF 0 V = {final} * (1 - exp(-max(time - {t0}, 0)/{tau})*cos(6.283185307*{ring}*max(time - {t0}, 0))
+                - {depth}*min(2*max(1 - abs(time - {tdip})/{wdip}, 0), 1))
+                * exp(-max(time - {tfall}, 0)/{taufall})
RREF  VREF 0 1meg

* ------------------------------------------------------------------------------
* Hold and bias
* ------------------------------------------------------------------------------

* Each rises over 1 us from its time, so it crosses half the supply 0.5 us
* later. HOLDB also has a blip through half the supply at tblip.
BHB   HOLDB 0 V = v(VDD) * (min(max((time - {thold})/1u, 0), 1)
+                           + 0.8*max(1 - abs(time - {tblip})/1u, 0))
RHB   HOLDB 0 1meg
BBS   BS    0 V = v(VDD) * min(max((time - {tbias})/1u, 0), 1)
RBS   BS    0 1meg

.control
save v(VREF) v(VDD) v(HOLDB) v(BS) i(VSUP)
tran 10n 200u 0 50n
set wr_singlescale
set wr_vecnames
wrdata waveform_signals.txt v(VREF) v(VDD) v(HOLDB) v(BS) i(VSUP)
.endc

.end
