* bench_psrr_peak: divider whose rejection is least at 100 kHz

* ==============================================================================
* bench_psrr_peak.sp    Supply divider bypassed by a damped series LC
* ==============================================================================

.param vdd = 1.2

VSUP  SUP0 0    DC {vdd} AC 1
VRIP  SUP  SUP0 DC 0 SIN(0 10m 1k 400u)
RSUP  SUP  VDD  10

* 99k over 1k, with a series branch of 1 kOhm, 1 mH and 2.533 nF across the
* top, resonant at 100 kHz with a Q of 0.63, so a ripple settles within
* microseconds
RTOP  VDD  VREF 99k
RBOT  VREF 0    1k
RL    VDD  N1   1k
L1    N1   N2   1m
C1    N2   VREF 2.533029n

.end
