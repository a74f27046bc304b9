* ==============================================================================
* vref_mirror.spice    Long-channel PMOS mirror and PG bypass
* ==============================================================================

.subckt vref_mirror VDD VSS PG DA DB DOUT

* ------------------------------------------------------------------------------
* Mirror legs, 3.7 uA a unit at 27 C
* ------------------------------------------------------------------------------

* 22/6 um, an area of 132 um2 for the legs' mismatch drift over temperature
* and L = 6 um for the output resistance. PG sits 0.52 to 0.90 V, above the
* second stage's sink.
XMA  DA   PG VDD VDD sg13_lv_pmos w=22u l=6u
XMB  DB   PG VDD VDD sg13_lv_pmos w=22u l=6u

* output leg, two units for 2I into R3
XMO1 NO   PG VDD VDD sg13_lv_pmos w=22u l=6u
XMO2 NO   PG VDD VDD sg13_lv_pmos w=22u l=6u

* 12 kOhm lifts the output drain above VREF towards the core legs' drains, so
* the three legs' gds/I track. PSRR at 1 kHz peaks near this value. More lift
* leaves the output leg near triode at 1.08 V and 125 C, less loses the cold
* match.
XRX  NO   DOUT VSS rppd w=1u l=46.5u

* ------------------------------------------------------------------------------
* Bypass
* ------------------------------------------------------------------------------

* about 2 pF, holds PG to VDD above the loop's bandwidth
XCB  PG   VDD cap_cmim w=36u l=36u

.ends vref_mirror
