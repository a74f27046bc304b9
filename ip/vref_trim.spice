* ==============================================================================
* vref_trim.spice    5-bit rppd trim ladder, R3
* ==============================================================================

* R3(code) = R3nom (1 + 0.0039 (code - 15.5)), R3nom = 68.2 kOhm at 27 C.
* Code 16 then gives about 0.5025 V averaged over the five corners, the centre
* of the untrimmed window. The LSB is 266 Ohm.
*
* Every segment is rppd at w = 1 um like R0 and R1, so the temperature
* coefficients track. A segment measures 70 Ohm + 256.9 Ohm/um x l at 27 C
* (res_typ). The 70 Ohm of contact heads drift at -950 ppm/K against
* +170 ppm/K for the body, so a short segment is not its drawn ratio. Each
* step segment is drawn for 2^k LSB plus the Ron of its switch (about 16 Ohm
* at 27 C), then set on the 5 nm grid from the steps of benches/ladder.sp.
*
* R3nom is set by XBASEHIGH alone. A rescale changes its length only.

.subckt vref_trim VREF VSS VDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* ------------------------------------------------------------------------------
* Base segment, upper part
* ------------------------------------------------------------------------------

* R3(0) = 64.1 kOhm, less the lower part and five switches
XBASEHIGH  VREF S5   VSS rppd w=1u l=239.445u

* ------------------------------------------------------------------------------
* Step segments, 16 8 4 2 1 LSB
* ------------------------------------------------------------------------------

* The MSB is placed highest, where an off switch has the most negative VGS.
XSTEP16    S5   S4   VSS rppd w=1u l=16.255u
XSTEP8     S4   S3   VSS rppd w=1u l=8.025u
XSTEP4     S3   S2   VSS rppd w=1u l=3.910u
XSTEP2     S2   S1   VSS rppd w=1u l=1.845u
XSTEP1     S1   S0   VSS rppd w=1u l=0.815u

* ------------------------------------------------------------------------------
* Switches, on when the bit is 0
* ------------------------------------------------------------------------------

* 40/0.13 um, the least gate area for a Ron under 10 % of an LSB (22 Ohm at
* fs, 1.08 V, 125 C). An on switch passes gate current into the ladder below
* it, 0.043 % of R3 at ff, 1.32 V, 125 C.
XSWITCH4   S5   G4   S4   VSS sg13_lv_nmos w=40u l=0.13u ng=5
XSWITCH3   S4   G3   S3   VSS sg13_lv_nmos w=40u l=0.13u ng=5
XSWITCH2   S3   G2   S2   VSS sg13_lv_nmos w=40u l=0.13u ng=5
XSWITCH1   S2   G1   S1   VSS sg13_lv_nmos w=40u l=0.13u ng=5
XSWITCH0   S1   G0   S0   VSS sg13_lv_nmos w=40u l=0.13u ng=5

* ------------------------------------------------------------------------------
* Bit inverters
* ------------------------------------------------------------------------------

* near minimum size, the code is static
XINV4P     G4   TRIM4 VDD VDD sg13_lv_pmos w=1u   l=0.13u
XINV4N     G4   TRIM4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XINV3P     G3   TRIM3 VDD VDD sg13_lv_pmos w=1u   l=0.13u
XINV3N     G3   TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XINV2P     G2   TRIM2 VDD VDD sg13_lv_pmos w=1u   l=0.13u
XINV2N     G2   TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XINV1P     G1   TRIM1 VDD VDD sg13_lv_pmos w=1u   l=0.13u
XINV1N     G1   TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XINV0P     G0   TRIM0 VDD VDD sg13_lv_pmos w=1u   l=0.13u
XINV0N     G0   TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Base segment, lower part
* ------------------------------------------------------------------------------

* 2.5 kOhm, small because the gate current of every on switch returns through
* it. Its drop still lifts the switch sources by 19 mV or more, which keeps an
* off switch at negative VGS.
XBASELOW   S0   VSS  VSS rppd w=1u l=9.46u

.ends vref_trim
