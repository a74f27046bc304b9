* startup_held: PG held low, or nodes A and B forced, then released

* ------------------------------------------------------------------------------
* Run controls, changed between runs
* ------------------------------------------------------------------------------

.param holdlo = 1
.param holdab = 0
.param holdnb = 0
.param holdnk = 0
.param vforce = 0.4
.param trel   = 40u

* ------------------------------------------------------------------------------
* Supply and code 16
* ------------------------------------------------------------------------------

VSUP  SUP 0 PWL(0 0 10u {vdd})
RSUP  SUP VDD 10
VT4   P4 0 PWL(0 0 10u {vdd})
RT4   P4 T4 1k
RT3   0  T3 1k
RT2   0  T2 1k
RT1   0  T1 1k
RT0   0  T0 1k

REN   VDD  EN   1k
XDUT  VDD 0 VREF EN T0 T1 T2 T3 T4 indigo_vref
XCL   VREF 0 cap_cmim w=115u l=115u

* ------------------------------------------------------------------------------
* Forcing switches
* ------------------------------------------------------------------------------

* PG held at 0 V by an NMOS switch until trel
VGL   GL 0 PWL(0 {holdlo*vdd} {trel} {holdlo*vdd} {trel+100n} 0)
RGL   GL GLS 1k
XSL   xdut.PG GLS 0 0 sg13_lv_nmos w=10u l=0.13u

* The amplifier's bias node held at 0 V until trel, the bias loop's
* zero-current state
VGN   GN 0 PWL(0 {holdnb*vdd} {trel} {holdnb*vdd} {trel+100n} 0)
RGN   GN GNS 1k
XSN   xdut.xamp.nb GNS 0 0 sg13_lv_nmos w=10u l=0.13u

* The bias cascode's gate held at 0 V until trel, which cuts the loop's
* degenerated side
VGK   GK 0 PWL(0 {holdnk*vdd} {trel} {holdnk*vdd} {trel+100n} 0)
RGK   GK GKS 1k
XSK   xdut.xamp.nk GKS 0 0 sg13_lv_nmos w=10u l=0.13u

* PG held at VDD and nodes A and B forced to vforce until trel, as after a
* supply dip. Only R1A and R1B conduct, so the amplifier sees its own offset.
VGH   GH 0 PWL(0 {vdd*(1-holdab)} {trel} {vdd*(1-holdab)} {trel+100n} {vdd})
RGH   GH GHS 1k
XSH   xdut.PG GHS VDD VDD sg13_lv_pmos w=10u l=0.13u
VGF   GF 0 PWL(0 {holdab*vdd} {trel} {holdab*vdd} {trel+100n} 0)
RGF   GF GFS 1k
VF    FRC 0 {vforce}
XSA   xdut.A GFS FRC 0 sg13_lv_nmos w=10u l=0.13u
XSB   xdut.B GFS FRC 0 sg13_lv_nmos w=10u l=0.13u

.control
save v(VREF)
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* PG held at 0 V at full supply
* ------------------------------------------------------------------------------

tran 0.1u 150u uic
wrdata startup_pglow.txt v(VREF)
meas tran m_pglow AVG v(VREF) FROM=140u TO=150u
let pglow_end = m_pglow
print pglow_end

* ------------------------------------------------------------------------------
* Bias node held at 0 V at full supply
* ------------------------------------------------------------------------------

alterparam holdlo = 0
alterparam holdnb = 1
reset
tran 0.1u 150u uic
wrdata startup_nblow.txt v(VREF)
meas tran m_nblow AVG v(VREF) FROM=140u TO=150u
let nblow_end = m_nblow
print nblow_end

* ------------------------------------------------------------------------------
* Bias cascode gate held at 0 V at full supply
* ------------------------------------------------------------------------------

alterparam holdnb = 0
alterparam holdnk = 1
reset
tran 0.1u 150u uic
wrdata startup_nklow.txt v(VREF)
meas tran m_nklow AVG v(VREF) FROM=140u TO=150u
let nklow_end = m_nklow
print nklow_end

* ------------------------------------------------------------------------------
* Nodes A and B forced from 0.2 to 0.6 V with PG at VDD
* ------------------------------------------------------------------------------

alterparam holdnk = 0
alterparam holdab = 1
alterparam vforce = 0.2
reset
tran 0.1u 150u uic
wrdata startup_ab200.txt v(VREF)
meas tran m_ab200 AVG v(VREF) FROM=140u TO=150u
let ab200_end = m_ab200
print ab200_end

alterparam vforce = 0.3
reset
tran 0.1u 150u uic
wrdata startup_ab300.txt v(VREF)
meas tran m_ab300 AVG v(VREF) FROM=140u TO=150u
let ab300_end = m_ab300
print ab300_end

alterparam vforce = 0.4
reset
tran 0.1u 150u uic
wrdata startup_ab400.txt v(VREF)
meas tran m_ab400 AVG v(VREF) FROM=140u TO=150u
let ab400_end = m_ab400
print ab400_end

alterparam vforce = 0.5
reset
tran 0.1u 150u uic
wrdata startup_ab500.txt v(VREF)
meas tran m_ab500 AVG v(VREF) FROM=140u TO=150u
let ab500_end = m_ab500
print ab500_end

alterparam vforce = 0.6
reset
tran 0.1u 150u uic
wrdata startup_ab600.txt v(VREF)
meas tran m_ab600 AVG v(VREF) FROM=140u TO=150u
let ab600_end = m_ab600
print ab600_end
.endc
.end
