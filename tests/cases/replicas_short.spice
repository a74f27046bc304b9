* block with a MOS that lost its bulk node

.subckt blk VDD VSS INP NT ND
XM1  ND  INP NT sg13_lv_nmos w=80u l=4u
.ends blk
