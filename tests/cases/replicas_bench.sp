* replicas of the block in replicas_block.spice

XRA  RD1 RG1 0    0    sg13_lv_nmos w=2u l=130n
XRU  RO  RG2 RVDD RVDD sg13_lv_pmos W = 4u L = 4u

.control
let w = 1
.endc
.end
