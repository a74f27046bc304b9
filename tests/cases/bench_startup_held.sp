* bench_startup_held: VREF stand-in with a set end value in each held run

* ==============================================================================
* bench_startup_held.sp    Held and forced runs with known end values
* ==============================================================================

.param vdd    = 1.2
.param holdlo = 1
.param holdab = 0
.param holdnb = 0
.param holdnk = 0
.param vforce = 0.4
.param trel   = 40u

.param end_pglow = 0.498
.param end_nblow = 0.502
.param end_nklow = 0.501
.param end_ab200 = 0.503
.param end_ab300 = 0.497
.param end_ab400 = 0.504
.param end_ab500 = 0.496
.param end_ab600 = 0.499

.param forced = {(abs(vforce - 0.2) < 0.05)*end_ab200 + (abs(vforce - 0.3) < 0.05)*end_ab300
+               + (abs(vforce - 0.4) < 0.05)*end_ab400 + (abs(vforce - 0.5) < 0.05)*end_ab500
+               + (abs(vforce - 0.6) < 0.05)*end_ab600}
.param final  = {holdlo*end_pglow + holdnb*end_nblow + holdnk*end_nklow + holdab*forced}

* VREF settles to its end value after the release at trel
BREF  VREF 0 V = {final} * (1 - exp(-max(time - {trel}, 0)/5u))
RREF  VREF 0 100k

* The run with vforce = fault has no solution. The default matches no run.
.param fault = 9
BLIM  LIM  0 V = sqrt({abs(vforce - fault) - 0.01})
RLIM  LIM  0 100k

.end
