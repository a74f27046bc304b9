* psrr_100hz: supply rejection at 100 Hz by AC and by a ripple, outside CI

.include ip/vref_core.spice
.include ip/vref_mirror.spice
.include ip/vref_amp.spice
.include ip/vref_trim.spice
.include ip/vref_startup.spice
.include ip/indigo_vref.spice

* supply with its AC drive and a 100 Hz ripple of 10 mV, and code 16,
* through their source resistances
VSUP  SUP0 0    DC {vdd} AC 1
VRIP  SUP  SUP0 DC 0 SIN(0 10m 100 0)
RSUP  SUP  VDD  10
VT4   P4   0    DC {vdd}
RT4   P4   T4   1k
RT3   0    T3   1k
RT2   0    T2   1k
RT1   0    T1   1k
RT0   0    T0   1k

REN   VDD  EN   1k
XDUT  VDD 0 VREF EN T0 T1 T2 T3 T4 indigo_vref
XCL   VREF 0 cap_cmim w=115u l=115u

* ------------------------------------------------------------------------------
* Seed of the Newton operating point
* ------------------------------------------------------------------------------

* As in the psrr bench: the nets of the running state that seed Newton, each
* with a .nodeset on its seed parameter and a probe ESEEDk, an ideal buffer
* into an open node that loads nothing, by which the control block reads it.
* nseed counts them.
.csparam nseed = 32
.param seed1=0 seed2=0 seed3=0 seed4=0 seed5=0 seed6=0 seed7=0 seed8=0 seed9=0
+ seed10=0 seed11=0 seed12=0 seed13=0 seed14=0 seed15=0 seed16=0 seed17=0
+ seed18=0 seed19=0 seed20=0 seed21=0 seed22=0 seed23=0 seed24=0 seed25=0
+ seed26=0 seed27=0 seed28=0 seed29=0 seed30=0 seed31=0 seed32=0
ESEED1  SEED1  0 VREF          0 1
ESEED2  SEED2  0 XDUT.PG       0 1
ESEED3  SEED3  0 XDUT.A        0 1
ESEED4  SEED4  0 XDUT.B        0 1
ESEED5  SEED5  0 XDUT.TA       0 1
ESEED6  SEED6  0 XDUT.TB       0 1
ESEED7  SEED7  0 XDUT.HOLDB    0 1
ESEED8  SEED8  0 XDUT.XCORE.E  0 1
ESEED9  SEED9  0 XDUT.XMIR.SA  0 1
ESEED10 SEED10 0 XDUT.XMIR.SB  0 1
ESEED11 SEED11 0 XDUT.XMIR.SO  0 1
ESEED12 SEED12 0 XDUT.XMIR.NO  0 1
ESEED13 SEED13 0 XDUT.XAMP.PB  0 1
ESEED14 SEED14 0 XDUT.XAMP.NB  0 1
ESEED15 SEED15 0 XDUT.XAMP.NBC 0 1
ESEED16 SEED16 0 XDUT.XAMP.NS  0 1
ESEED17 SEED17 0 XDUT.XAMP.NK  0 1
ESEED18 SEED18 0 XDUT.XAMP.NK2 0 1
ESEED19 SEED19 0 XDUT.XAMP.BS  0 1
ESEED20 SEED20 0 XDUT.XAMP.NT  0 1
ESEED21 SEED21 0 XDUT.XAMP.ND  0 1
ESEED22 SEED22 0 XDUT.XAMP.N1  0 1
ESEED23 SEED23 0 XDUT.XAMP.NZ  0 1
ESEED24 SEED24 0 XDUT.XSU.QC   0 1
ESEED25 SEED25 0 XDUT.XSU.REL  0 1
ESEED26 SEED26 0 XDUT.XSU.SU   0 1
ESEED27 SEED27 0 XDUT.XAMP.HOLD 0 1
ESEED28 SEED28 0 XDUT.XAMP.S6  0 1
ESEED29 SEED29 0 XDUT.XAMP.BSR 0 1
ESEED30 SEED30 0 XDUT.XAMP.RD  0 1
ESEED31 SEED31 0 XDUT.XAMP.RR  0 1
ESEED32 SEED32 0 XDUT.XAMP.NF  0 1
.nodeset v(VREF)={seed1} v(XDUT.PG)={seed2} v(XDUT.A)={seed3} v(XDUT.B)={seed4}
+ v(XDUT.TA)={seed5} v(XDUT.TB)={seed6} v(XDUT.HOLDB)={seed7}
+ v(XDUT.XCORE.E)={seed8} v(XDUT.XMIR.SA)={seed9} v(XDUT.XMIR.SB)={seed10}
+ v(XDUT.XMIR.SO)={seed11} v(XDUT.XMIR.NO)={seed12} v(XDUT.XAMP.PB)={seed13}
+ v(XDUT.XAMP.NB)={seed14} v(XDUT.XAMP.NBC)={seed15} v(XDUT.XAMP.NS)={seed16}
+ v(XDUT.XAMP.NK)={seed17} v(XDUT.XAMP.NK2)={seed18} v(XDUT.XAMP.BS)={seed19}
+ v(XDUT.XAMP.NT)={seed20} v(XDUT.XAMP.ND)={seed21} v(XDUT.XAMP.N1)={seed22}
+ v(XDUT.XAMP.NZ)={seed23} v(XDUT.XSU.QC)={seed24} v(XDUT.XSU.REL)={seed25}
+ v(XDUT.XSU.SU)={seed26}
+ v(XDUT.XAMP.HOLD)={seed27} v(XDUT.XAMP.S6)={seed28}
+ v(XDUT.XAMP.BSR)={seed29}
+ v(XDUT.XAMP.RD)={seed30} v(XDUT.XAMP.RR)={seed31} v(XDUT.XAMP.NF)={seed32}

.control
* ------------------------------------------------------------------------------
* Operating point: a transient, then Newton from its state
* ------------------------------------------------------------------------------

* As in the psrr bench: a transient from zero (uic) with the ripple off finds
* the running state, and Newton, held there by the .nodesets while it starts,
* solves the operating point that the AC analysis linearises.
alter @VRIP[sin] = [ 0 0 100 0 ]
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

* Newton, with gmin stepping where the drawn core's dummy npn13G2 need it;
* no source stepping, no transient fallback, and no figure from an operating
* point more than 1 mV off the transient's state.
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
  destroy all

  * ----------------------------------------------------------------------------
  * AC rejection at 100 Hz
  * ----------------------------------------------------------------------------

  save v(VREF) v(VDD)
  ac lin 1 100 100
  let rejection = -db(v(VREF) / v(VDD))
  let ac_100 = rejection
  setplot const
  let ac_100 = ac1.ac_100
  destroy all

  * ----------------------------------------------------------------------------
  * Ripple of 10 mV at 100 Hz
  * ----------------------------------------------------------------------------

  * From the operating point, with the ripple as drawn and on from the
  * start: 1 ms for its own start to settle, then two whole periods read in
  * phase and quadrature, less the operating point, as the psrr bench reads
  * its worst frequency.
  reset
  optran 1 1 0 0 1m 0
  save v(VREF) v(VDD)
  tran 10u 21m 0 10u
  let phase = 2 * pi * 100 * time
  let ref_ac = v(VREF) - v(VREF)[0]
  let sup_ac = v(VDD) - v(VDD)[0]
  let ref_sin = ref_ac * sin(phase)
  let ref_cos = ref_ac * cos(phase)
  let sup_sin = sup_ac * sin(phase)
  let sup_cos = sup_ac * cos(phase)
  meas tran ref_s INTEG ref_sin FROM=1m TO=21m
  meas tran ref_c INTEG ref_cos FROM=1m TO=21m
  meas tran sup_s INTEG sup_sin FROM=1m TO=21m
  meas tran sup_c INTEG sup_cos FROM=1m TO=21m
  let sup = sqrt(sup_s^2 + sup_c^2)
  let ref = sqrt(ref_s^2 + ref_c^2)
  let psrr_100hz_tran_db = 20 * log10(sup / ref)
  let psrr_100hz_ac_db = const.ac_100
  let psrr_100hz_gap_db = abs(psrr_100hz_ac_db - psrr_100hz_tran_db)
  print psrr_100hz_ac_db psrr_100hz_tran_db psrr_100hz_gap_db
end
.endc
.end
