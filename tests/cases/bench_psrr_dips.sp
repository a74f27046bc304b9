* bench_psrr_dips: divider with two resonant dips in its rejection

* ==============================================================================
* bench_psrr_dips.sp    Supply divider bypassed at 10 kHz and 1 MHz
* ==============================================================================

.param vdd  = 1.2
.param rlow = 10
.param rhigh = 1k

VSUP  SUP0 0    DC {vdd} AC 1
VRIP  SUP  SUP0 DC 0 SIN(0 10m 1k 400u)
RSUP  SUP  VDD  10

* 99k over 1k, with series LC branches across the top resonant at 10 kHz
* and 1 MHz. Each dip is as deep as its series resistance is small.
RTOP  VDD  VREF 99k
RBOT  VREF 0    1k
RL1   VDD  N1   {rlow}
L1    N1   N2   100m
C1    N2   VREF 2.533029n
RL2   VDD  N3   {rhigh}
L2    N3   N4   1m
C2    N4   VREF 25.33029p

.end
