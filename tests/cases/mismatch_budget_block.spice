* two cells for the mismatch budget tests

.subckt unit C VSS
XQ1 C C VSS VSS npn13G2 Nx=1 selft=0
XQ2 C C VSS VSS npn13G2 Nx=1 selft=0
.ends unit

.subckt core A B VSS VDD
XU1  A VSS unit
XU2  B VSS unit
XR1  A B VSS rppd w=1u l=28.29u
XM1  A B VDD VDD sg13_lv_pmos w=22u
+ l=6u
XC1  A VSS cparasitic c=10f
XCB  B VDD cap_cmim w=36u l=36u
.ends core
