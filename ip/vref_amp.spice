* ==============================================================================
* vref_amp.spice    Two-stage Miller error amplifier, own bias
* ==============================================================================

.subckt vref_amp VDD VSS INP INN OUT HOLDB

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* about 1 uA through 0.7 MOhm of rhigh, never taken from PG
XRB  VDD NB  VSS rhigh w=0.5u l=250u

* NMOS unit, copied by the tail and the sink. W/L = 4 keeps the tail near
* 4 UT of VDSAT, and L = 8 um holds the sink within a few % of four units
* with its drain at PG, 0.3 to 0.8 V above the diode.
XMB  NB  NB  VSS VSS sg13_lv_nmos w=32u l=8u

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

* tail, one unit
XMT  NT  NB  VSS VSS sg13_lv_nmos w=32u l=8u

* pair in weak inversion, wide for a low VGS that leaves the tail 45 mV of
* margin at ss, 1.32 V, 125 C
XM1  ND  INN NT  VSS sg13_lv_nmos w=80u l=4u
XM2  N1  INP NT  VSS sg13_lv_nmos w=80u l=4u

* load, one PMOS unit a side. W/L = 1 keeps VSG low enough for the pair's
* headroom at 1.08 V and 125 C on slow PMOS.
XM3  ND  ND  VDD VDD sg13_lv_pmos w=4u l=4u
XM4  N1  ND  VDD VDD sg13_lv_pmos w=4u l=4u

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------

* eight load units on four sink units, the current per unit of XM3, so N1
* sits within 25 mV of ND and the offset at the core stays under 1 mV
XM6A OUT N1  VDD VDD sg13_lv_pmos w=4u l=4u
XM6B OUT N1  VDD VDD sg13_lv_pmos w=4u l=4u
XM6C OUT N1  VDD VDD sg13_lv_pmos w=4u l=4u
XM6D OUT N1  VDD VDD sg13_lv_pmos w=4u l=4u
XM6E OUT N1  VDD VDD sg13_lv_pmos w=4u l=4u
XM6F OUT N1  VDD VDD sg13_lv_pmos w=4u l=4u
XM6G OUT N1  VDD VDD sg13_lv_pmos w=4u l=4u
XM6H OUT N1  VDD VDD sg13_lv_pmos w=4u l=4u

* sink, four bias units
XM7A OUT NB  VSS VSS sg13_lv_nmos w=32u l=8u
XM7B OUT NB  VSS VSS sg13_lv_nmos w=32u l=8u
XM7C OUT NB  VSS VSS sg13_lv_nmos w=32u l=8u
XM7D OUT NB  VSS VSS sg13_lv_nmos w=32u l=8u

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------

* Cc about 7 pF, unity gain near 300 kHz and under 1 MHz at -40 C
XCC  N1  NZ  cap_cmim w=70u l=70u

* 30 kOhm nulling resistor, zero in the left half-plane. It is placed on the
* OUT side so that NZ keeps a DC path while every MOS is off at zero supply.
XRZ  NZ  OUT VSS rppd w=1u l=115u

* ------------------------------------------------------------------------------
* Hold
* ------------------------------------------------------------------------------

* Pulls N1 to VDD while HOLDB is low. L = 4 um keeps its leakage under 0.5 nA
* at ff, 1.32 V, 125 C, and W/L = 0.5 still overrides XM4 during start-up.
XMH  N1  HOLDB VDD VDD sg13_lv_pmos w=2u l=4u

.ends vref_amp
