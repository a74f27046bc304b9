* block with one device and three units of a replica test

.subckt blk VDD VSS G1 G2 OUT
XMA  D1  G1 VSS VSS sg13_lv_nmos w=2u l=0.13u
XRB  D1  VDD VSS rppd w=1u l=10u
XU1  OUT G2 VDD VDD sg13_lv_pmos w=4u l=4u
XU2  OUT G2 VDD VDD sg13_lv_pmos w=4u l=4u
XU3  OUT G2 VDD VDD sg13_lv_pmos w=4u
+ l=4u
XCC  OUT VSS cap_cmim w=10u l=10u
.ends blk
