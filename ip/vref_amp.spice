* ==============================================================================
* vref_amp.spice    Two-stage Miller error amplifier, own bias
* ==============================================================================

.subckt vref_amp VDD VSS INP INN OUT HOLDB

* ------------------------------------------------------------------------------
* Bias, about 1 uA, never taken from PG
* ------------------------------------------------------------------------------

* 250/0.5 um rhigh, about 0.7 MOhm
XRB  VDD NB  VSS rhigh w=0.5u l=250u

* NMOS unit 32/8 um. The tail and the sink are copies of it, so they run at
* its current density. W/L = 4 keeps the tail near 4 UT of VDSAT, and
* L = 8 um holds the sink's current within a few % of four units although
* its drain sits at PG, 0.3 to 0.8 V above the diode.
XMB  NB  NB  VSS VSS sg13_lv_nmos w=32u l=8u

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------

* tail, one unit
XMT  NT  NB  VSS VSS sg13_lv_nmos w=32u l=8u

* 80/4 um pair in weak inversion. The width keeps VGS low, which leaves the
* tail 45 mV or more above its saturation limit at ss, 1.32 V, 125 C.
XM1  ND  INN NT  VSS sg13_lv_nmos w=80u l=4u
XM2  N1  INP NT  VSS sg13_lv_nmos w=80u l=4u

* PMOS unit 4/4 um. At W/L = 1 a slow PMOS needs about 0.1 V less VGS than
* the earlier 2/8 um load, which is the pair's headroom at 1.08 V and 125 C.
XM3  ND  ND  VDD VDD sg13_lv_pmos w=4u l=4u
XM4  N1  ND  VDD VDD sg13_lv_pmos w=4u l=4u

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------

* Eight load units against four bias units carry the same current per unit,
* so N1 sits at ND within 25 mV and the offset at the core nodes stays below
* 1 mV at every corner.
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

* Cc about 7 pF puts the loop's unity-gain frequency near 300 kHz, under
* 1 MHz at -40 C. The 30 kOhm nulling resistor moves the zero into the left
* half-plane. It sits on the OUT side, so that NZ has a DC path through it
* while every MOS is off at zero supply.
XCC  N1  NZ  cap_cmim w=70u l=70u
XRZ  NZ  OUT VSS rppd w=1u l=115u

* ------------------------------------------------------------------------------
* Hold
* ------------------------------------------------------------------------------

* Pulls N1 to VDD while HOLDB is low. HOLDB rests at VDD, so the device is
* off at VGS = 0, and L = 4 um keeps its leakage into N1 under 0.5 nA at
* ff, 1.32 V, 125 C. W/L = 0.5 still overrides M4 during start-up.
XMH  N1  HOLDB VDD VDD sg13_lv_pmos w=2u l=4u

.ends vref_amp
