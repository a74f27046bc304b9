* ==============================================================================
* restart_standin.spice    Behavioural top cell with known restart figures
* ==============================================================================

.param tau_bias = 0.5u
.param tau_hold = 2u
.param vref_on  = 0.5

* ------------------------------------------------------------------------------
* Capacitor of the benches, 20 pF
* ------------------------------------------------------------------------------

.subckt cap_cmim A B w=1u l=1u
C1    A B 20p
.ends cap_cmim

* ------------------------------------------------------------------------------
* Bias start inside the amplifier, as xdut.xamp.bs, ON filtered by tau_bias
* ------------------------------------------------------------------------------

.subckt standin_amp VDD VSS ON
BFB   FB VSS V = v(ON, VSS)
RFB   FB FBS 1e6
CFB   FBS VSS {tau_bias/1e6}
BBS   BS VSS V = v(VDD, VSS) * v(FBS, VSS)
.ends standin_amp

* ------------------------------------------------------------------------------
* Top cell
* ------------------------------------------------------------------------------

* Runs while VDD is above 1.0 V and EN above 0.6 V. VREF follows through
* 68 kOhm into the bench's 20 pF, 1.36 us. HOLDB rises as ON filtered by
* tau_hold. The supply draws 15 nA off and 20 uA on, following HOLDB, since
* a step in it would move VDD across the threshold and back.
.subckt indigo_vref VDD VSS VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
BON   ON VSS V = u(v(VDD, VSS) - 1.0) * u(v(EN, VSS) - 0.6)
BTG   TG VSS V = {vref_on} * v(ON, VSS)
RTG   TG VREF 68k

BFH   FH VSS V = v(ON, VSS)
RFH   FH FHS 1e6
CFH   FHS VSS {tau_hold/1e6}
BHB   HOLDB VSS V = v(VDD, VSS) * v(FHS, VSS)

XAMP  VDD VSS ON standin_amp
BDD   VDD VSS I = 15n + 20u * v(FHS, VSS)
.ends indigo_vref
