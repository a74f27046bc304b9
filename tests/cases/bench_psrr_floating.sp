* bench_psrr_floating: VREF held by capacitors alone, so no operating point

* ==============================================================================
* bench_psrr_floating.sp    Capacitive divider: a transient runs, DC cannot
* ==============================================================================

.param vdd = 1.2

VSUP  SUP0 0    DC {vdd} AC 1
VRIP  SUP  SUP0 DC 0 SIN(0 10m 1k 400u)
RSUP  SUP  VDD  10
RLD   VDD  0    100k

* 1 pF over 99 pF: 40 dB in a transient, but nothing sets VREF at DC
CTOP  VDD  VREF 1p
CBOT  VREF 0    99p

.end
