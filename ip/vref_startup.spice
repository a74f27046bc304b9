* ==============================================================================
* vref_startup.spice    Hold release with Vbe-tracking sense and supply check
* ==============================================================================

.subckt vref_startup VDD VSS SENSE TAP HOLDB EN

* ------------------------------------------------------------------------------
* Sense
* ------------------------------------------------------------------------------

* one unit of the core's npn13G2 on node A, so the trip tracks node A over
* process and temperature. Cold at 1.08 V the collector falls up to 0.15 V
* below the base, too little to forward the junction. The base current (0.7
* to 3 nA, under 0.08 % of the leg) is trimmed out with the leg's error.
XQS1  QC SENSE VSS VSS npn13G2 Nx=1 selft=0
XQS2  QC SENSE VSS VSS npn13G2 Nx=1 selft=0
XQS3  QC SENSE VSS VSS npn13G2 Nx=1 selft=0
XQS4  QC SENSE VSS VSS npn13G2 Nx=1 selft=0
XQS5  QC SENSE VSS VSS npn13G2 Nx=1 selft=0
XQS6  QC SENSE VSS VSS npn13G2 Nx=1 selft=0
XQS7  QC SENSE VSS VSS npn13G2 Nx=1 selft=0
XQS8  QC SENSE VSS VSS npn13G2 Nx=1 selft=0
XQS9  QC SENSE VSS VSS npn13G2 Nx=1 selft=0

* mirror 1:2 into REL, W/L = 2 for a low VSG, the collector's headroom
XMPD  QC   QC  VDD VDD sg13_lv_pmos w=8u l=4u
XMPO1 REL  QC  VDD VDD sg13_lv_pmos w=8u l=4u
XMPO2 REL  QC  VDD VDD sg13_lv_pmos w=8u l=4u

* 1 MOhm pull-down. REL crosses mid-supply near 0.25 uA of sense current, so
* the trip sits below the running node A and far above the low-current state.
XRD   REL  VSS VSS rhigh w=0.5u l=340u

* ------------------------------------------------------------------------------
* Release
* ------------------------------------------------------------------------------

* SU, high while the core is off or the supply is too low. Long L limits the
* crossing current while REL moves slowly.
XMIP  SU   REL VDD VDD sg13_lv_pmos w=0.5u l=2u
XMUP  SU   UV  VDD VDD sg13_lv_pmos w=0.5u l=2u
XMIN  SU   REL SN  VSS sg13_lv_nmos w=0.5u l=2u
XMUN  SN   UV  VSS VSS sg13_lv_nmos w=0.5u l=2u

* HOLDB, rail to rail. REL rests 50 to 60 mV below VDD at the fast corner,
* which would leave the hold devices in vref_amp leaking. L = 20 um spreads
* the release over about a microsecond. With sharp edges ngspice stopped on
* the core's npn13G2 at the release in one run of ten.
XMHP  HOLDB SU VDD VDD sg13_lv_pmos w=0.5u l=20u
XMHN  HOLDB SU VSS VSS sg13_lv_nmos w=0.5u l=20u

* ------------------------------------------------------------------------------
* Supply check
* ------------------------------------------------------------------------------

* UV rises once VDD lies one long-channel PMOS threshold above the tap of
* node A, about 0.96 V at slow and -40 C and 0.67 V at fast and 125 C, where
* the mirror legs and the second stage have their headroom. Released below
* that, the core loses its current and the hold toggles. 0.7 uA while EN is
* high.
XUV   UV   TAP VDD VDD sg13_lv_pmos w=0.5u l=4u
XRUV  UV   UVR VSS rhigh w=0.5u l=680u
XUVS  UVR  EN  VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends vref_startup
