* bench_psrr: supply divider, 1/100 at low frequency and 1/10 at high

* ==============================================================================
* bench_psrr.sp    Supply-to-VREF divider with a known response
* ==============================================================================

.param vdd = 1.2

VSUP  SUP0 0    DC {vdd} AC 1
VRIP  SUP  SUP0 DC 0 SIN(0 10m 1k 400u)
RSUP  SUP  VDD  10

* 99k over 1k, bypassed by 1p over 9p
RTOP  VDD  VREF 99k
CTOP  VDD  VREF 1p
RBOT  VREF 0    1k
CBOT  VREF 0    9p

.end
