* bench_psrr_seed: a reference with a zero state beside its running one

* ==============================================================================
* bench_psrr_seed.sp    Bistable reference, found running only from a seed
* ==============================================================================

.param vdd   = 1.2
.param nseeds = 1

VSUP  SUP0 0    DC {vdd} AC 1
VRIP  SUP  SUP0 DC 0 SIN(0 10m 1k 400u)
RSUP  SUP  VDD  10
RLD   VDD  0    100k

* X rests at 0 or at 1 V, with an unstable point at 0.25 V between. Newton
* from zero stays at 0. A transient from zero starts it: the supply's step
* couples half of itself into X through CK, which takes it to 1 V.
CK    VDD  X    1n
CX    X    0    1n
BX    0    X    I = 1m * v(X) * (v(X) - 0.25) * (1 - v(X))

* VREF is half of X plus a thousandth of VDD: 60 dB of rejection at DC,
* and VREF 0.5012 V running against 1.2 mV at rest
EREF  VREF 0    VALUE = {0.5 * v(X) + 1m * v(VDD)}
RREF  VREF 0    100k

* the seed of the control block, on X; nseeds = 0 leaves it unseeded
.csparam nseed = nseeds
.param seed1 = 0
ESEED1 SEED1 0  X 0 1
.nodeset v(X) = {seed1}

.end
