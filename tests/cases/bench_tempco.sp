* bench_tempco: VREF stand-in with a set slope and bow over temperature

* ==============================================================================
* bench_tempco.sp    VREF with a known temperature law
* ==============================================================================

.param vdd   = 1.2
.param v27   = 0.5
.param slope = 25u
.param bow   = 0
.param tmax  = 1000
.param wobble = 0

* wobble adds a 100 kHz ripple above 100 C, so those points never settle
BREF  VREF 0 V = {v27} + {slope}*(temper - 27) + {bow}*(temper - 27)*(temper - 27)
+              + {wobble}*(temper > 100)*sin(6.283185307e5*time)
RREF  VREF 0 100k

* The square root has no solution above tmax, so a sweep stops there.
BLIM  LIM  0 V = sqrt({tmax} - temper)
RLIM  LIM  0 100k

.end
