* restart: supply and enable events on one transient from zero

* ==============================================================================
* restart.sp    Fixture of the restart and enable benches
* ==============================================================================

* VSUP, VT4 and VEN and the control block are written by the bench script
* from its schedule, so that the events and the measured segments agree.

* ------------------------------------------------------------------------------
* Supply, code 16 and enable
* ------------------------------------------------------------------------------

RSUP  SUP VDD 10
RT4   P4  T4  1k
RT3   0   T3  1k
RT2   0   T2  1k
RT1   0   T1  1k
RT0   0   T0  1k
REN   PEN EN  1k

* ------------------------------------------------------------------------------
* Reference and its capacitor
* ------------------------------------------------------------------------------

XDUT  VDD 0 VREF EN T0 T1 T2 T3 T4 indigo_vref
XCL   VREF 0 cap_cmim w=115u l=115u

.end
