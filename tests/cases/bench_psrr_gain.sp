* bench_psrr_gain: VREF at twice the supply, a flat gain of 6 dB

* ==============================================================================
* bench_psrr_gain.sp    Supply amplified to VREF
* ==============================================================================

.param vdd = 1.2

VSUP  SUP0 0   DC {vdd} AC 1
VRIP  SUP  SUP0 DC 0 SIN(0 10m 1k 400u)
RSUP  SUP  VDD 10
RLD   VDD  0   100k
EREF  VREF 0   VDD 0 2
RREF  VREF 0   100k

.end
