* ==============================================================================
* vref_mirror.spice    Long-channel PMOS mirror and PG bypass
* ==============================================================================

.subckt vref_mirror VDD VSS PG DA DB DOUT

* ------------------------------------------------------------------------------
* Mirror legs, 3.7 uA a unit at 27 C
* ------------------------------------------------------------------------------

* 22/6 um, an area of 132 um2 for the legs' mismatch drift over temperature
* and L = 6 um for the output resistance. PG sits 0.39 to 0.78 V, above the
* second stage's sink.
XMA  DA   PG SA  VDD sg13_lv_pmos w=22u l=6u
XMB  DB   PG SB  VDD sg13_lv_pmos w=22u l=6u

* output leg, two units for 2I into R3
XMO1 NO   PG SO  VDD sg13_lv_pmos w=22u l=6u
XMO2 NO   PG SO  VDD sg13_lv_pmos w=22u l=6u

* Source degeneration, 30 kOhm a unit (gm R about 2). It cuts the legs'
* flicker noise and threshold mismatch by about 3 and raises their output
* resistance, at 0.11 V of headroom. Leg A keeps about 60 mV of margin at
* 1.08 V and -40 C.
XRSA  VDD  SA   VSS rppd w=0.5u l=58u
XRSB  VDD  SB   VSS rppd w=0.5u l=58u
XRSO1 VDD  SO   VSS rppd w=0.5u l=58u
XRSO2 VDD  SO   VSS rppd w=0.5u l=58u

* 2.6 kOhm lift of the output drain. With degenerated legs the residual
* gds mismatch to the core legs changes sign between -40 and 125 C, and this
* value balances the 1 kHz rejection at the two ends.
XRX  NO   DOUT VSS rppd w=1u l=10u

* ------------------------------------------------------------------------------
* Bypass
* ------------------------------------------------------------------------------

* about 2 pF, holds PG to VDD above the loop's bandwidth
XCB  PG   VDD cap_cmim w=36u l=36u

.ends vref_mirror
