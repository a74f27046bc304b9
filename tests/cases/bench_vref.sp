* bench_vref: nets of the reference at set voltages, with replica devices

* ==============================================================================
* bench_vref.sp    Net voltages and thresholds with known values
* ==============================================================================

* ------------------------------------------------------------------------------
* Net voltages
* ------------------------------------------------------------------------------

.param vdd    = 1.2
.param v_ref  = 0.501
.param v_a    = 0.62
.param v_b    = 0.6204
.param v_pg   = 0.70
.param v_ta   = 0.37
.param v_tb   = 0.3702
.param v_hold = 1.1995
.param v_nt   = 0.28
.param v_nd   = 0.74
.param v_n1   = 0.73
.param v_nb   = 0.15
.param v_no   = 0.59
.param v_sa   = 1.09
.param v_sb   = 1.089
.param v_so   = 1.088
.param v_ut   = 0.025865

* ------------------------------------------------------------------------------
* Devices, PSP with its default parameters
* ------------------------------------------------------------------------------

.model nstub psp103va type=1
.model pstub psp103va type=-1

.subckt sg13_lv_nmos d g s b w=1u l=1u
Nsg13_lv_nmos d g s b nstub w={w} l={l}
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b w=1u l=1u
Nsg13_lv_pmos d g s b pstub w={w} l={l}
.ends sg13_lv_pmos

* ------------------------------------------------------------------------------
* Stand-in of the reference: every probed net held by a source
* ------------------------------------------------------------------------------

.subckt stub_amp VSS
VNT  NT  VSS {v_nt}
VND  ND  VSS {v_nd}
VN1  N1  VSS {v_n1}
VNB  NB  VSS {v_nb}
.ends stub_amp

.subckt stub_mirror VSS
VNO  NO  VSS {v_no}
VSA  SA  VSS {v_sa}
VSB  SB  VSS {v_sb}
VSO  SO  VSS {v_so}
.ends stub_mirror

.subckt stub_top VDD VSS VREF
XAMP  VSS stub_amp
XMIR  VSS stub_mirror
VA    A     VSS {v_a}
VB    B     VSS {v_b}
VPG   PG    VSS {v_pg}
VTA   TA    VSS {v_ta}
VTB   TB    VSS {v_tb}
VHB   HOLDB VSS {v_hold}
VR    VREF  VSS {v_ref}
.ends stub_top

VSUP  VDD 0 {vdd}
VUT   UT  0 {v_ut}
XDUT  VDD 0 VREF stub_top

* ------------------------------------------------------------------------------
* Replicas at the same nets as in the bench
* ------------------------------------------------------------------------------

VRTA  RTA 0 {v_ta}
VRTB  RTB 0 {v_tb}
VRNT  RNT 0 {v_nt}
VRND  RND 0 {v_nd}
VRN1  RN1 0 {v_n1}
VRNB  RNB 0 {v_nb}
VRPG  RPG 0 {v_pg}
VRA   RA  0 {v_a}
VRB   RB  0 {v_b}
VRNO  RNO 0 {v_no}
VRSA  RSA 0 {v_sa}
VRSB  RSB 0 {v_sb}
VRSO  RSO 0 {v_so}

XRP1  RND RTA RNT 0   sg13_lv_nmos w=120u l=6u
XRP2  RN1 RTB RNT 0   sg13_lv_nmos w=120u l=6u
XRT   RNT RNB 0   0   sg13_lv_nmos w=32u l=8u
XRL   RN1 RND VDD VDD sg13_lv_pmos w=16u l=16u
XR6   RPG RN1 VDD VDD sg13_lv_pmos w=4u l=4u
XR7   RPG RNB 0   0   sg13_lv_nmos w=32u l=8u
XRMA  RA  RPG RSA VDD sg13_lv_pmos w=22u l=6u
XRMB  RB  RPG RSB VDD sg13_lv_pmos w=22u l=6u
XRMO  RNO RPG RSO VDD sg13_lv_pmos w=22u l=6u

.end
