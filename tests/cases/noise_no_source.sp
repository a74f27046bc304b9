* noise_no_source: the RC of noise_rc fed from a source of another name

* ==============================================================================
* noise_no_source.sp    Circuit without the input source of the bench
* ==============================================================================

* KLU for every analysis, as the sign-off header sets it
.option klu

.param vdd = 1.2
.param r   = 100k
.param c   = 159.15494p

VDDS  VDD  0    DC {vdd} AC 1
RREF  VDD  VREF {r}
CREF  VREF 0    {c}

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
