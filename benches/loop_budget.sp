* loop_budget: node capacitances, transconductances and poles of the loop

.include ip/vref_core.spice
.include ip/vref_mirror.spice
.include ip/vref_amp.spice
.include ip/vref_trim.spice
.include ip/vref_startup.spice
.include ip/indigo_vref.spice

VSUP  SUP0 0    DC {vdd}
RSUP  SUP0  VDD  10
VT4   P4   0    DC {vdd}
RT4   P4   T4   1k
RT3   0    T3   1k
RT2   0    T2   1k
RT1   0    T1   1k
RT0   0    T0   1k
REN   VDD  EN   1k
XDUT  VDD 0 VREF EN T0 T1 T2 T3 T4 indigo_vref
XCL   VREF 0 cap_cmim w=115u l=115u

* unit AC current into each node in turn
IND   0 xdut.xamp.nd DC 0 AC 0
IN1   0 xdut.xamp.n1 DC 0 AC 0
IPG   0 xdut.PG DC 0 AC 0

.control

* The 10 MHz admittances hold capacitance only, so the transient operating
* point's low-frequency error does not reach them. RZ isolates Cc from N1 at
* 10 MHz, so C(N1) is the node's own.
optran 0 0 0 1u 1m 0
alter @IND[acmag] = 1
ac lin 1 10Meg 10Meg
let nd = imag(1/v(xdut.xamp.nd)) / (2*pi*1e7) * 1e12
alter @IND[acmag] = 0
alter @IN1[acmag] = 1
ac lin 1 10Meg 10Meg
let n1 = imag(1/v(xdut.xamp.n1)) / (2*pi*1e7) * 1e12
alter @IN1[acmag] = 0
alter @IPG[acmag] = 1
ac lin 1 10Meg 10Meg
let pg = imag(1/v(xdut.pg)) / (2*pi*1e7) * 1e12
let c_nd_pf = ac1.nd
let c_n1_pf = ac2.n1
let c_pg_pf = ac3.pg
print c_nd_pf c_n1_pf c_pg_pf

* ND pole of the load mirror and the second pole, gm6 over C(N1) + C(PG)
let gm3_us = @n.xdut.xamp.xm3.nsg13_lv_pmos[gm] * 1e6
let gm6_us = 8 * @n.xdut.xamp.xm6a.nsg13_lv_pmos[gm] * 1e6
let p_nd_khz = gm3_us * 1e-6 / (2 * pi * c_nd_pf * 1e-12) / 1e3
let p2_khz = gm6_us * 1e-6 / (2 * pi * (c_n1_pf + c_pg_pf) * 1e-12) / 1e3
print gm3_us gm6_us p_nd_khz p2_khz
.endc
.end
