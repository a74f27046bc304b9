* bench_startup_ramp: VREF stand-in that settles after each supply ramp

* ==============================================================================
* bench_startup_ramp.sp    Ramp runs with known end values
* ==============================================================================

.param vdd        = 1.2
.param tramp      = 10u
.param end_ramp10 = 0.501
.param end_ramp1m = 0.502
.param final      = {(tramp < 20u)*end_ramp10 + (tramp > 20u)*end_ramp1m}

* ------------------------------------------------------------------------------
* Supply with a 12 kOhm load, so the peak current is 100 uA at 1.2 V
* ------------------------------------------------------------------------------

VSUP  SUP 0 PWL(0 0 {tramp} {vdd})
RSUP  SUP VDD 10
RLD   VDD 0   11990

* ------------------------------------------------------------------------------
* Settling from the end of the ramp
* ------------------------------------------------------------------------------

.param tau  = 5u
.param ring = 0

BREF  VREF 0 V = (1 - exp(-max(time - {tramp}, 0)/{tau})*cos({6.283185307*ring}*max(time - {tramp}, 0))) * {final}
RREF  VREF 0 100k

* The 1 ms ramp has no solution when fault is 1
.param fault = 0
BLIM  LIM  0 V = sqrt({1 - 2*fault*(tramp > 20u)} + 0*time)
RLIM  LIM  0 100k

.end
