* noise_pair: two resistors on VREF, flicker noise on the lower one

* ==============================================================================
* noise_pair.sp    Two noisy resistors of set size with a known output
* ==============================================================================

* KLU for every analysis, as the sign-off header sets it
.option klu

.param vdd = 1.2
.param r1  = 20k
.param r2  = 80k
.param kf  = 0
.param c   = 1p

* Each resistor's current noise, 4kT/R and kf I^2/f, flows into R1 || R2 || C
VSUP  VDD  0    DC {vdd} AC 1
R1    VDD  VREF {r1}
R2    VREF 0    rflicker r={r2}
CREF  VREF 0    {c}

.model rflicker r kf={kf} af=2

* ------------------------------------------------------------------------------
* Nets the bench seeds, apart from VREF
* ------------------------------------------------------------------------------

XDUT  0 noise_nets

.subckt noise_nets VSS
RA    A     VSS 1Meg
RB    B     VSS 1Meg
RTA   TA    VSS 1Meg
RTB   TB    VSS 1Meg
RPG   PG    VSS 1Meg
RHB   HOLDB VSS 1Meg
XAMP  VSS   noise_amp_nets
.ends noise_nets

.subckt noise_amp_nets VSS
RNB   NB    VSS 1Meg
RPB   PB    VSS 1Meg
RNT   NT    VSS 1Meg
RND   ND    VSS 1Meg
RN1   N1    VSS 1Meg
.ends noise_amp_nets

.end
