* block whose width reads 8O instead of 80

.subckt blk VDD VSS INP NT ND
XM1  ND  INP NT VSS sg13_lv_nmos w=8Ou l=4u
.ends blk
