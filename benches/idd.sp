* idd: supply current after start-up, from a transient

* ==============================================================================
* idd.sp    Supply current after start-up
* ==============================================================================

.include ip/vref_core.spice
.include ip/vref_mirror.spice
.include ip/vref_amp.spice
.include ip/vref_trim.spice
.include ip/vref_startup.spice
.include ip/indigo_vref.spice

* supply ramp and code 16 through their source resistances
VSUP  SUP  0    PWL(0 0 10u {vdd})
RSUP  SUP  VDD  10
VT4   P4   0    PWL(0 0 10u {vdd})
RT4   P4   T4   1k
RT3   0    T3   1k
RT2   0    T2   1k
RT1   0    T1   1k
RT0   0    T0   1k

REN   VDD  EN   1k
XDUT  VDD 0 VREF EN T0 T1 T2 T3 T4 indigo_vref
XCL   VREF 0 cap_cmim w=115u l=115u

.control
save i(VSUP) v(VREF)
tran 0.2u 300u uic
meas tran idd_avg AVG i(VSUP) FROM=250u TO=300u
meas tran vref_end FIND v(VREF) AT=300u
* vref_end enters so that a transient cut short prints no figure
let idd_ua = -idd_avg * 1e6 + 0 * vref_end
print idd_ua
.endc
.end
