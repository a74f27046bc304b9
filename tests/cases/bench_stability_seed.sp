* bench_stability_seed: the two-pole loop beside a VREF with a zero state

* ==============================================================================
* bench_stability_seed.sp    Two-pole loop, VREF found running only from a seed
* ==============================================================================

.param vdd  = 1.2
.param gm   = 2m
.param sign = 1
.param nseeds = 1

VSUP  VDD  0    {vdd}

* VREF is half of X, which rests at 0 or at 1 V as in bench_psrr_seed.sp:
* Newton from zero stays at 0, and the supply's step through CK starts it.
CK    VDD  X    1n
CX    X    0    1n
BX    0    X    I = 1m * v(X) * (v(X) - 0.25) * (1 - v(X))
EREF  VREF 0    X 0 0.5
RREF  VREF 0    100k

* the seed of the control block, on X; nseeds = 0 leaves it unseeded
.csparam nseed = nseeds
.param seed1 = 0
ESEED1 SEED1 0  X 0 1
.nodeset v(X) = {seed1}

* ------------------------------------------------------------------------------
* Forward path from PG to PGX
* ------------------------------------------------------------------------------

* first stage, inverting for sign = 1, pole at 100 Hz
G1    N1   0    PG 0 {sign*gm}
R1    N1   0    1Meg
C1    N1   0    1.5915n

* output with 100 kOhm source resistance
E1    OUT  0    N1 0 1
RO    OUT  PGX  100k

* ------------------------------------------------------------------------------
* Probe and load on PG
* ------------------------------------------------------------------------------

VP    PG   PGX  DC 0 AC 1
IP    0    PGX  DC 0 AC 0

* The load halves the gain and, with RO, puts the second pole at 150 kHz.
RL    PG   0    100k
CL    PG   0    21.22p

.end
