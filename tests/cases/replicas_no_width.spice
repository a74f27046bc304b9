* block with a MOS that gives no width

.subckt blk VDD VSS INP NT ND
XM1  ND  INP NT VSS sg13_lv_nmos l=4u
.ends blk
