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
XAMP  VDD  0   TB  TA  PGX HOLDB EN vref_amp
XTRIM VREF 0   VDD T0 T1 T2 T3 T4 vref_trim
XSU   VDD  0   A   TA  HOLDB EN vref_startup
REN   VDD  EN   1k
XCPG  PG    0 cparasitic c=20f
XCA   A     0 cparasitic c=10f
XCB   B     0 cparasitic c=10f
XCTA  TA    0 cparasitic c=10f
XCTB  TB    0 cparasitic c=10f
XCREF VREF  0 cparasitic c=20f
XCHB  HOLDB 0 cparasitic c=5f
XCEN  EN    0 cparasitic c=10f
CL    VREF  0 20p

* probe: voltage injection from PGX to PG, current injection into PGX
VP    PG  PGX DC 0 AC 1
IP    0   PGX DC 0 AC 0

* ------------------------------------------------------------------------------
* Seed of the Newton operating point
* ------------------------------------------------------------------------------

* The nets of the running state that seed Newton, as in the psrr bench: those
* of the top cell, the core's emitter, the mirror's sources and output, and
* those of the amplifier and the start-up, whose own loops also have a
* zero-current solution. Each has a .nodeset on its seed parameter and a
* probe ESEEDk, an ideal buffer into an open node that loads nothing, by
* which the control block reads it. nseed counts them. A net that the design
* loses leaves its probe on a node of its own, which stops every analysis as
* a singular matrix.
.csparam nseed = 31
.param seed1=0 seed2=0 seed3=0 seed4=0 seed5=0 seed6=0 seed7=0 seed8=0 seed9=0
+ seed10=0 seed11=0 seed12=0 seed13=0 seed14=0 seed15=0 seed16=0 seed17=0
+ seed18=0 seed19=0 seed20=0 seed21=0 seed22=0 seed23=0 seed24=0 seed25=0
+ seed26=0 seed27=0 seed28=0 seed29=0 seed30=0 seed31=0
ESEED1  SEED1  0 VREF     0 1
ESEED2  SEED2  0 PG       0 1
ESEED3  SEED3  0 A        0 1
ESEED4  SEED4  0 B        0 1
ESEED5  SEED5  0 TA       0 1
ESEED6  SEED6  0 TB       0 1
ESEED7  SEED7  0 HOLDB    0 1
ESEED8  SEED8  0 XCORE.E  0 1
ESEED9  SEED9  0 XMIR.SA  0 1
ESEED10 SEED10 0 XMIR.SB  0 1
ESEED11 SEED11 0 XMIR.SO  0 1
ESEED12 SEED12 0 XMIR.NO  0 1
ESEED13 SEED13 0 XAMP.PB  0 1
ESEED14 SEED14 0 XAMP.NB  0 1
ESEED15 SEED15 0 XAMP.NBC 0 1
ESEED16 SEED16 0 XAMP.NS  0 1
ESEED17 SEED17 0 XAMP.NK  0 1
ESEED18 SEED18 0 XAMP.NK2 0 1
ESEED19 SEED19 0 XAMP.BS  0 1
ESEED20 SEED20 0 XAMP.NT  0 1
ESEED21 SEED21 0 XAMP.ND  0 1
ESEED22 SEED22 0 XAMP.N1  0 1
ESEED23 SEED23 0 XAMP.NZ  0 1
ESEED24 SEED24 0 XSU.QC   0 1
ESEED25 SEED25 0 XSU.REL  0 1
ESEED26 SEED26 0 XAMP.HOLD     0 1
ESEED27 SEED27 0 XAMP.S6       0 1
ESEED28 SEED28 0 XAMP.BSR      0 1
ESEED29 SEED29 0 XAMP.RD       0 1
ESEED30 SEED30 0 XAMP.RR       0 1
ESEED31 SEED31 0 XAMP.NF       0 1
.nodeset v(VREF)={seed1} v(PG)={seed2} v(A)={seed3} v(B)={seed4} v(TA)={seed5}
+ v(TB)={seed6} v(HOLDB)={seed7} v(XCORE.E)={seed8} v(XMIR.SA)={seed9}
+ v(XMIR.SB)={seed10} v(XMIR.SO)={seed11} v(XMIR.NO)={seed12}
+ v(XAMP.PB)={seed13} v(XAMP.NB)={seed14} v(XAMP.NBC)={seed15}
+ v(XAMP.NS)={seed16} v(XAMP.NK)={seed17} v(XAMP.NK2)={seed18}
+ v(XAMP.BS)={seed19} v(XAMP.NT)={seed20} v(XAMP.ND)={seed21}
+ v(XAMP.N1)={seed22} v(XAMP.NZ)={seed23} v(XSU.QC)={seed24}
+ v(XSU.REL)={seed25}
+ v(XAMP.HOLD)={seed26} v(XAMP.S6)={seed27}
+ v(XAMP.BSR)={seed28}
+ v(XAMP.RD)={seed29} v(XAMP.RR)={seed30} v(XAMP.NF)={seed31}

.control
* ------------------------------------------------------------------------------
* Operating point: a transient, then Newton from its state
* ------------------------------------------------------------------------------

* As in the psrr bench: the AC analysis linearised at the end of ngspice's
* transient operating point (optran) is wrong at low frequency, so a
* transient from zero (uic), 1 ms long, only finds the running state, and
* Newton, held there by the .nodesets while it starts, solves the operating
* point.
tran 1u 1m 999u 1u uic
setplot const
let vref_end = tran1.v(VREF)
let vref_tran = vref_end[length(vref_end) - 1]
set seeded = "$?&nseed"
if $seeded
  let seed_tran = vector(nseed + 1)
  let k = 1
  while k <= nseed
    let seed_end = tran1.v(seed$&k)
    let seed = seed_end[length(seed_end) - 1]
    let seed_tran[k - 1] = seed
    alterparam seed$&k = $&seed
    let k = k + 1
  end
  reset
end
destroy all

* Above -40 C the drawn core's dummy npn13G2 keep plain Newton from
* converging, so gmin stepping may follow from the seed; source stepping and
* the transient fallback are off. An operating point that does not converge
* fails the run, and one more than 1 mV off the transient's state on VREF or
* on a seeded net prints no figure.
optran 1 1 0 0 1m 0
op
let landed = 0
set solved = "$?&v(VREF)"
if $solved
  let vref_op = v(VREF)
  let landed = abs(vref_op - const.vref_tran) le 1m
  if $seeded
    let k = 1
    while k <= nseed
      if abs(v(seed$&k) - const.seed_tran[k - 1]) gt 1m
        let landed = 0
      end
      let k = k + 1
    end
  end
end
if landed = 0
  echo "Error: the Newton operating point did not land in the transient's state"
else
  print vref_op

  * ----------------------------------------------------------------------------
  * Loop gain
  * ----------------------------------------------------------------------------

  save v(PG) v(PGX) i(VP) v(VREF)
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
  meas ac loop_1k_db FIND loop_db AT=1k
  * A margin counts only for negative feedback, with the loop near 0 deg at DC
  let pm_deg = 180 + ph_ugf
  if abs(dc_phase) < 90
    print pm_deg
  end
end
.endc
.end
