* vref: VREF at mid code from a transient, offset, hold and saturation margins

* ==============================================================================
* vref.sp    VREF at code 16, offset, hold and margins
* ==============================================================================

.include ip/vref_core.spice
.include ip/vref_mirror.spice
.include ip/vref_amp.spice
.include ip/vref_trim.spice
.include ip/vref_startup.spice
.include ip/indigo_vref.spice

* ------------------------------------------------------------------------------
* Supply, code 16 and load
* ------------------------------------------------------------------------------

VSUP  SUP  0    PWL(0 0 10u {vdd})
RSUP  SUP  VDD  10

* code 16, driven as from a register
VT4   P4   0    PWL(0 0 10u {vdd})
RT4   P4   T4   1k
RT3   0    T3   1k
RT2   0    T2   1k
RT1   0    T1   1k
RT0   0    T0   1k

REN   VDD  EN   1k
XDUT  VDD 0 VREF EN T0 T1 T2 T3 T4 indigo_vref
XCL   VREF 0 cap_cmim w=115u l=115u

* ------------------------------------------------------------------------------
* Threshold replicas
* ------------------------------------------------------------------------------

* Each replica copies the size and the four terminal voltages of a device on
* the signal path, so its threshold includes body effect. Drawn blocks
* renumber their devices but keep their net labels. Under mismatch a replica
* draws its own threshold, a few mV from the device's.
EVDD  RVDD 0 VDD 0 1
ETA   RTA  0 xdut.TA 0 1
ETB   RTB  0 xdut.TB 0 1
ENT   RNT  0 xdut.xamp.nt 0 1
END   RND  0 xdut.xamp.nd 0 1
EN1   RN1  0 xdut.xamp.n1 0 1
ENB   RNB  0 xdut.xamp.nb 0 1
EPG   RPG  0 xdut.PG 0 1
EA    RA   0 xdut.A 0 1
EB    RB   0 xdut.B 0 1
ENO   RNO  0 xdut.xmir.no 0 1
ESA   RSA  0 xdut.xmir.sa 0 1
ESB   RSB  0 xdut.xmir.sb 0 1
ESO   RSO  0 xdut.xmir.so 0 1

XRP1  RND RTA RNT 0    sg13_lv_nmos w=120u l=6u
XRP2  RN1 RTB RNT 0    sg13_lv_nmos w=120u l=6u
XRT   RNT RNB 0   0    sg13_lv_nmos w=32u l=8u
XRL   RN1 RND RVDD RVDD sg13_lv_pmos w=16u l=16u
XR6   RPG RN1 RVDD RVDD sg13_lv_pmos w=4u l=4u
XR7   RPG RNB 0   0    sg13_lv_nmos w=32u l=8u
XRMA  RA  RPG RSA RVDD sg13_lv_pmos w=22u l=6u
XRMB  RB  RPG RSB RVDD sg13_lv_pmos w=22u l=6u
XRMO  RNO RPG RSO RVDD sg13_lv_pmos w=22u l=6u

* thermal voltage
BUT   UT 0 V = 8.617333e-5 * (temper + 273.15)

.control
save v(VREF) v(VDD) v(UT) v(xdut.A) v(xdut.B) v(xdut.PG) v(xdut.TA) v(xdut.TB) v(xdut.HOLDB) v(xdut.xamp.nt) v(xdut.xamp.nd) v(xdut.xamp.n1) v(xdut.xamp.nb) v(xdut.xmir.no) v(xdut.xmir.sa) v(xdut.xmir.sb) v(xdut.xmir.so) @n.xrp1.nsg13_lv_nmos[vth] @n.xrp2.nsg13_lv_nmos[vth] @n.xrt.nsg13_lv_nmos[vth] @n.xrl.nsg13_lv_pmos[vth] @n.xr6.nsg13_lv_pmos[vth] @n.xr7.nsg13_lv_nmos[vth] @n.xrma.nsg13_lv_pmos[vth] @n.xrmb.nsg13_lv_pmos[vth] @n.xrmo.nsg13_lv_pmos[vth]
tran 0.2u 200u uic

* ------------------------------------------------------------------------------
* Nets at the end of the run
* ------------------------------------------------------------------------------

meas tran vref FIND v(VREF) AT=199u
let last = length(time) - 1
let vdd_end = v(VDD)[last]
let ut = v(UT)[last]
let va = v(xdut.A)[last]
let vb = v(xdut.B)[last]
let vpg = v(xdut.PG)[last]
let vta = v(xdut.TA)[last]
let vtb = v(xdut.TB)[last]
let vhold = v(xdut.HOLDB)[last]
let vnt = v(xdut.xamp.nt)[last]
let vnd = v(xdut.xamp.nd)[last]
let vn1 = v(xdut.xamp.n1)[last]
let vnb = v(xdut.xamp.nb)[last]
let vno = v(xdut.xmir.no)[last]
let vsa = v(xdut.xmir.sa)[last]
let vsb = v(xdut.xmir.sb)[last]
let vso = v(xdut.xmir.so)[last]

let vth_p1 = @n.xrp1.nsg13_lv_nmos[vth][last]
let vth_p2 = @n.xrp2.nsg13_lv_nmos[vth][last]
let vth_tl = @n.xrt.nsg13_lv_nmos[vth][last]
let vth_ld = @n.xrl.nsg13_lv_pmos[vth][last]
let vth_s2 = @n.xr6.nsg13_lv_pmos[vth][last]
let vth_sk = @n.xr7.nsg13_lv_nmos[vth][last]
let vth_ma = @n.xrma.nsg13_lv_pmos[vth][last]
let vth_mb = @n.xrmb.nsg13_lv_pmos[vth][last]
let vth_mo = @n.xrmo.nsg13_lv_pmos[vth][last]

* ------------------------------------------------------------------------------
* Saturation margins
* ------------------------------------------------------------------------------

* margin = VDS - sqrt(max(VGS - VTH, 0)^2 + (4 UT)^2) - 50 mV, magnitudes
* for PMOS. The root tends to VGS - VTH in strong inversion and to 4 UT in
* weak inversion.
let floor2 = (4 * ut)^2
let vov = vta - vnt - vth_p1
let m_p1 = vnd - vnt - sqrt(((vov + abs(vov)) / 2)^2 + floor2)
let vov = vtb - vnt - vth_p2
let m_p2 = vn1 - vnt - sqrt(((vov + abs(vov)) / 2)^2 + floor2)
let sat_pair = (m_p1 + m_p2 - abs(m_p1 - m_p2)) / 2 - 0.05

let vov = vnb - vth_tl
let sat_tail = vnt - sqrt(((vov + abs(vov)) / 2)^2 + floor2) - 0.05

let vov = vdd_end - vnd - abs(vth_ld)
let sat_load = vdd_end - vn1 - sqrt(((vov + abs(vov)) / 2)^2 + floor2) - 0.05

let vov = vdd_end - vn1 - abs(vth_s2)
let sat_stage2 = vdd_end - vpg - sqrt(((vov + abs(vov)) / 2)^2 + floor2) - 0.05

let vov = vnb - vth_sk
let sat_sink = vpg - sqrt(((vov + abs(vov)) / 2)^2 + floor2) - 0.05

let vov = vsa - vpg - abs(vth_ma)
let sat_mirror_a = vsa - va - sqrt(((vov + abs(vov)) / 2)^2 + floor2) - 0.05
let vov = vsb - vpg - abs(vth_mb)
let sat_mirror_b = vsb - vb - sqrt(((vov + abs(vov)) / 2)^2 + floor2) - 0.05
let vov = vso - vpg - abs(vth_mo)
let sat_mirror_out = vso - vno - sqrt(((vov + abs(vov)) / 2)^2 + floor2) - 0.05

* ------------------------------------------------------------------------------
* Offset and hold
* ------------------------------------------------------------------------------

let offset_mv = 1000 * (vb - va)
let holdb_mv = 1000 * (vdd_end - vhold)

print sat_pair sat_tail sat_load sat_stage2 sat_sink
print sat_mirror_a sat_mirror_b sat_mirror_out
print offset_mv holdb_mv
print va vb vpg
print vth_p1 vth_p2 vth_tl vth_ld vth_s2 vth_sk vth_ma vth_mb vth_mo
.endc
.end
