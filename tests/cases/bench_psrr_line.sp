* bench_psrr_line: VREF with a known dependence on VDD

* ==============================================================================
* bench_psrr_line.sp    Reference of 0.5 V with linear and square terms in VDD
* ==============================================================================

.param vdd = 1.2
.param k1  = 1m
.param k2  = 0

VSUP  SUP0 0    DC {vdd} AC 1
VRIP  SUP  SUP0 DC 0 SIN(0 10m 1k 400u)
RSUP  SUP  VDD  10
RLD   VDD  0    100k

* VREF = 0.5 + k1 (VDD - vdd) + k2 (VDD - vdd)^2, at the VDD node
BREF  VREF 0    V = 0.5 + {k1} * (v(VDD) - {vdd}) + {k2} * (v(VDD) - {vdd})^2
RREF  VREF 0    100k

.end
