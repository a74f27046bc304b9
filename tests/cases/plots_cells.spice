* The cells of bench psrr
* vref_core, extracted by the project
* vref_core
.subckt vref_core A B TA TB VSS
X0 A N1 VSS rppd l=28.29u w=1u b=0
.ends
* vref_mirror, extracted by Magic
.subckt vref_mirror VDD VSS PG DA DB DOUT
* devices
M0 DA PG VDD VDD sg13_lv_pmos w=2u l=4u
.ends
* vref_amp
.subckt vref_amp VDD VSS INP INN OUT HOLDB
.ends
* vref_trim
.subckt vref_trim VREF VSS VDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
.ends
