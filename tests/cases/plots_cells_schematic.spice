* The cells of bench psrr
* vref_core
.subckt vref_core A B TA TB VSS
.ends
* vref_mirror
.subckt vref_mirror VDD VSS PG DA DB DOUT
.ends
