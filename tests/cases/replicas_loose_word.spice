* block with a word among the parameters

.subckt blk VDD VSS INP NT ND
XM1  ND  INP NT VSS sg13_lv_nmos w=80u l=4u fingers
.ends blk
