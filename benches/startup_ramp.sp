* startup_ramp: supply ramps from zero with nothing attached

* ------------------------------------------------------------------------------
* Supply and code 16
* ------------------------------------------------------------------------------

.param tramp = 10u

VSUP  SUP 0 PWL(0 0 {tramp} {vdd})
RSUP  SUP VDD 10
VT4   P4 0 PWL(0 0 {tramp} {vdd})
RT4   P4 T4 1k
RT3   0  T3 1k
RT2   0  T2 1k
RT1   0  T1 1k
RT0   0  T0 1k

REN   VDD  EN   1k
XDUT  VDD 0 VREF EN T0 T1 T2 T3 T4 indigo_vref
XCL   VREF 0 cap_cmim w=115u l=115u

.control
save v(VREF) v(VDD) i(VSUP)

* ------------------------------------------------------------------------------
* 10 us ramp, then three times the settling limit
* ------------------------------------------------------------------------------

tran 0.1u 320u uic
* curve for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata startup_ramp.txt v(VREF) v(VDD)
meas tran m_end10 AVG v(VREF) FROM=310u TO=320u
let band = abs(v(VREF) / m_end10 - 1) - 0.01
meas tran m_settle WHEN band=0 CROSS=LAST
meas tran m_peak MAX v(VREF)
meas tran m_supply MIN i(VSUP)
let ramp10_end = m_end10
let overshoot_pct = (m_peak / m_end10 - 1) * 100
let idd_peak_ua = -m_supply * 1e6
print ramp10_end overshoot_pct idd_peak_ua

* Settling counts only towards an end value inside the start-up window, so a
* run that stays in a wrong state prints no settle_us. It is counted from the
* start of the ramp, because the reference can reach its band before the
* supply does.
if m_end10 > 0.48 & m_end10 < 0.525
  let settle_us = m_settle * 1e6
  print settle_us
end

* ------------------------------------------------------------------------------
* 1 ms ramp
* ------------------------------------------------------------------------------

alterparam tramp = 1m
reset
tran 1u 1.3m uic
wrdata startup_ramp1m.txt v(VREF) v(VDD)
meas tran m_end1m AVG v(VREF) FROM=1.29m TO=1.3m
let ramp1m_end = m_end1m
print ramp1m_end
.endc
.end
