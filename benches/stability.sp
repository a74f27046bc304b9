* stability: loop gain broken at PG by Tian's double injection

.include ip/vref_core.spice
.include ip/vref_mirror.spice
.include ip/vref_amp.spice
.include ip/vref_trim.spice
.include ip/vref_startup.spice

* supply and code 16 through their source resistances
VSUP  SUP 0 {vdd}
RSUP  SUP VDD 10
VT4   P4 0 {vdd}
RT4   P4 T4 1k
RT3   0  T3 1k
RT2   0  T2 1k
RT1   0  T1 1k
RT0   0  T0 1k

* The top cell, with the probe between the amplifier output (PGX) and the
* rest of PG. Route loads as in indigo_vref.
XCORE A    B   TA  TB  0 vref_core
XMIR  VDD  0   PG  A   B   VREF vref_mirror
XAMP  VDD  0   TB  TA  PGX HOLDB vref_amp
XTRIM VREF 0   VDD T0 T1 T2 T3 T4 vref_trim
XSU   VDD  0   PG  A   HOLDB vref_startup
XCPG  PG    0 cparasitic c=20f
XCA   A     0 cparasitic c=10f
XCB   B     0 cparasitic c=10f
XCTA  TA    0 cparasitic c=10f
XCTB  TB    0 cparasitic c=10f
XCREF VREF  0 cparasitic c=20f
XCHB  HOLDB 0 cparasitic c=5f
CL    VREF  0 20p

* probe: voltage injection from PGX to PG, current injection into PGX
VP    PG  PGX DC 0 AC 1
IP    0   PGX DC 0 AC 0

.control
save v(PG) v(PGX) i(VP) v(VREF)

* Operating point by a transient from zero, as in the psrr bench, because
* ngspice's own fallback lands in an arbitrary state. VREF there is printed.
optran 0 0 0 1u 1m 0
op
let vref_op = v(VREF)
print vref_op
ac dec 20 1 1G
alter @VP[acmag] = 0
alter @IP[acmag] = 1
ac dec 20 1 1G
let tv = -ac1.v(PGX) / ac1.v(PG)
let iprobe = -ac2.i(VP)
let ti = -(iprobe - 1) / iprobe
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
* curve for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt loop_db loop_ph
meas ac ugf_hz WHEN loop_db=0 FALL=1
meas ac ph_ugf FIND loop_ph AT=ugf_hz
meas ac dc_gain_db FIND loop_db AT=1
meas ac dc_phase FIND loop_ph AT=1
* A margin counts only for negative feedback, with the loop near 0 deg at DC
let pm_deg = 180 + ph_ugf
if abs(dc_phase) < 90
  print pm_deg
end
.endc
.end
