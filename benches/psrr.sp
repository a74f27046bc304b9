* psrr: supply rejection at VREF with 20 pF cap_cmim

.include ip/vref_core.spice
.include ip/vref_mirror.spice
.include ip/vref_amp.spice
.include ip/vref_trim.spice
.include ip/vref_startup.spice
.include ip/indigo_vref.spice

* supply with its AC drive and 1 kHz ripple, and code 16, through their
* source resistances
VSUP  SUP0 0    DC {vdd} AC 1
VRIP  SUP  SUP0 DC 0 SIN(0 10m 1k 400u)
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

* The nets of the running state that seed Newton: the nets of the top cell,
* the core's emitter, the mirror's sources and output, and those of the
* amplifier and the start-up, whose own loops also have a zero-current
* solution. Each has a .nodeset on its seed parameter and a probe ESEEDk, an
* ideal buffer into an open node that loads nothing, by which the control
* block reads it generically. nseed counts them. A net that the design loses
* leaves its probe on a node of its own, which stops every analysis as a
* singular matrix.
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

* An AC analysis linearised at the end of ngspice's transient operating point
* (optran) reads the low-frequency rejection wrongly, by 10 dB and more either
* way, though the state itself is right. So a transient only finds the
* running state: from zero (uic) with the supply at its full value and the
* ripple off, 1 ms long, because the self-biased loops also have a
* zero-current solution, which Newton from zero would find.
alter @VRIP[sin] = [ 0 0 1k 0 ]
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

* Newton from the transient's state, held there by the .nodesets while it
* starts; optran here sets Newton, gmin stepping, no source stepping and no
* transient. Above -40 C the 40 dummy npn13G2 of the drawn core, every terminal
* on VSS, keep plain Newton from converging (ngspice's VBIC at zero bias,
* with its quasi-saturation terms), so gmin stepping may follow, still from
* the seed. Source stepping and the transient fallback are off: an operating
* point that does not converge fails the run, and one that leaves the
* transient's state by more than 1 mV on VREF or on a seeded net prints no
* figure.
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

  * --------------------------------------------------------------------------
  * DC rejection and line regulation from two operating points
  * --------------------------------------------------------------------------

  * Two operating points 10 mV apart, both from the seed, so the rejection
  * and the regulation are those across that step. Line regulation is
  * positive where VREF rises with VDD.
  let vsup = @VSUP[dc]
  set vsup = "$&vsup"
  let vsup_hi = vsup + 10m
  alter VSUP dc = $&vsup_hi
  op
  let dvdd = v(VDD) - op1.v(VDD)
  let dvref = v(VREF) - op1.v(VREF)
  let psrr_dc_db = 20 * log10(abs(dvdd / dvref))
  let line_reg_pct_v = 100 * dvref / dvdd / op1.v(VREF)
  alter VSUP dc = $vsup
  setplot const
  let dc_db = op2.psrr_dc_db
  let line_reg = op2.line_reg_pct_v
  destroy all

  * --------------------------------------------------------------------------
  * AC rejection
  * --------------------------------------------------------------------------

  save v(VREF) v(VDD)
  ac dec 20 10 100Meg
  let rejection = -db(v(VREF) / v(VDD))
  * curve for the datasheet plots
  set wr_singlescale
  set wr_vecnames
  wrdata psrr_ac.txt rejection
  meas ac psrr_1k_ac_db FIND rejection AT=1k
  meas ac psrr_10m_db FIND rejection AT=10Meg

  * worst rejection over the sweep and its frequency
  let psrr_worst_db = rejection[0]
  let psrr_worst_hz = real(frequency[0])
  let index = 1
  while index < length(rejection)
    if rejection[index] < psrr_worst_db
      let psrr_worst_db = rejection[index]
      let psrr_worst_hz = real(frequency[index])
    end
    let index = index + 1
  end
  set ripple_hz = "$&psrr_worst_hz"
  setplot const
  let ac_1k = ac1.psrr_1k_ac_db
  let ac_worst = ac1.psrr_worst_db
  let worst_hz = ac1.psrr_worst_hz
  destroy all

  * --------------------------------------------------------------------------
  * Ripple of 10 mV at the worst frequency
  * --------------------------------------------------------------------------

  * From the operating point, with the ripple on from the start: 20 us for
  * its own start to settle, then two whole periods read in phase and
  * quadrature as at 1 kHz below, less the operating point, which at 200
  * steps a period would not drop out.
  alter @VRIP[sin] = [ 0 10m $ripple_hz 0 ]
  let ripple = @VRIP[sin]
  let fw = ripple[2]
  let tw = 20u + 2 / fw
  let tmax = 0.005 / fw
  tran $&tmax $&tw 0 $&tmax
  let phase = 2 * pi * fw * time
  let ref_ac = v(VREF) - v(VREF)[0]
  let sup_ac = v(VDD) - v(VDD)[0]
  let ref_sin = ref_ac * sin(phase)
  let ref_cos = ref_ac * cos(phase)
  let sup_sin = sup_ac * sin(phase)
  let sup_cos = sup_ac * cos(phase)
  meas tran wref_s INTEG ref_sin FROM=20u TO=$&tw
  meas tran wref_c INTEG ref_cos FROM=20u TO=$&tw
  meas tran wsup_s INTEG sup_sin FROM=20u TO=$&tw
  meas tran wsup_c INTEG sup_cos FROM=20u TO=$&tw
  let wsup = sqrt(wsup_s^2 + wsup_c^2)
  let wref = sqrt(wref_s^2 + wref_c^2)
  let tran_worst = 20 * log10(wsup / wref)
  setplot const
  let tran_worst = tran1.tran_worst
  destroy all

  * --------------------------------------------------------------------------
  * Ripple of 10 mV at 1 kHz, from zero
  * --------------------------------------------------------------------------

  * 400 us to settle, then two whole periods, read by their in-phase and
  * quadrature parts so that the DC level drops out. The run starts from
  * zero (uic) with the supply switched on, so it does not rest on the
  * operating point above. The circuit is reloaded for it, with the ripple
  * as drawn and the seeds back at zero, because uic starts a net with a
  * .nodeset at its value.
  if $seeded
    let k = 1
    while k <= nseed
      alterparam seed$&k = 0
      let k = k + 1
    end
  end
  reset
  save v(VREF) v(VDD)
  tran 0.5u 2.4m 0 0.5u uic
  let phase = 2 * pi * 1k * (time - 400u)
  let ref_sin = v(VREF) * sin(phase)
  let ref_cos = v(VREF) * cos(phase)
  let sup_sin = v(VDD) * sin(phase)
  let sup_cos = v(VDD) * cos(phase)
  meas tran ref_s INTEG ref_sin FROM=400u TO=2.4m
  meas tran ref_c INTEG ref_cos FROM=400u TO=2.4m
  meas tran sup_s INTEG sup_sin FROM=400u TO=2.4m
  meas tran sup_c INTEG sup_cos FROM=400u TO=2.4m
  let tran_1k = 20 * log10(sqrt(sup_s^2 + sup_c^2) / sqrt(ref_s^2 + ref_c^2))

  * --------------------------------------------------------------------------
  * Figures
  * --------------------------------------------------------------------------

  * The ripple figure at 1 kHz is the one judged; the AC beside it and at the
  * worst frequency is checked by the ripple runs.
  let psrr_1k_tran_db = tran_1k
  let psrr_1k_db = tran_1k
  let psrr_1k_gap_db = abs(const.ac_1k - tran_1k)
  let psrr_worst_db = const.ac_worst
  let psrr_worst_hz = const.worst_hz
  let psrr_worst_tran_db = const.tran_worst
  let psrr_worst_gap_db = abs(const.ac_worst - const.tran_worst)
  let psrr_dc_db = const.dc_db
  let line_reg_pct_v = const.line_reg
  print psrr_dc_db line_reg_pct_v
  print psrr_worst_db psrr_worst_hz psrr_worst_tran_db psrr_worst_gap_db
  print psrr_1k_tran_db psrr_1k_db psrr_1k_gap_db
end
.endc
.end
