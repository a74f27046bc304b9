* ==============================================================================
* vref_trim.spice    5-bit rppd trim ladder, R3
* ==============================================================================

* R3(code) = R3nom (1 + 0.0039 (code - 15.5)) with R3nom = 68.2 kOhm at
* 27 C. VREF at code 16 then sits near 0.5025 V, the centre of the
* untrimmed window of 0.480 to 0.525 V, averaged over the five corners, which
* leaves the most room for mismatch at both ends. The LSB is 266 Ohm, about
* one square of rppd at w = 1 um.
*
* Every segment is rppd at w = 1 um, the width of R0 and R1, so that the
* temperature coefficients track. At this width a segment measures
* 70 Ohm + 256.9 Ohm/um x l at 27 C (res_typ). The 70 Ohm are the two
* contact heads, at -950 ppm/K against +170 ppm/K for the body, which is why
* a short segment is not its drawn ratio. Each binary segment is drawn for
* 2^k LSB plus the Ron of its switch (about 16 Ohm at 27 C), then set on the
* 5 nm grid from the steps measured by benches/ladder.sp.
*
* The upper base segment alone sets R3nom. A rescale changes its length
* only, and the step then moves by the same fraction of an LSB.

.subckt vref_trim VREF VSS VDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* ------------------------------------------------------------------------------
* Base segment, upper part
* ------------------------------------------------------------------------------

* R3(0) = 64.1 kOhm, less the lower part and five switches
XRT  VREF S5   VSS rppd w=1u l=239.445u

* ------------------------------------------------------------------------------
* Switched segments, 16 8 4 2 1 LSB
* ------------------------------------------------------------------------------

* The MSB sits highest, where an off switch has the most negative VGS.
XR4  S5   S4   VSS rppd w=1u l=16.255u
XR3  S4   S3   VSS rppd w=1u l=8.025u
XR2  S3   S2   VSS rppd w=1u l=3.910u
XR1  S2   S1   VSS rppd w=1u l=1.845u
XR0  S1   S0   VSS rppd w=1u l=0.815u

* ------------------------------------------------------------------------------
* Switches, on when the bit is 0
* ------------------------------------------------------------------------------

* 40/0.13 um gives 22 Ohm (9.1 % of an LSB) at fs, 1.08 V, 125 C, the
* highest of the five corners, with the least gate area under 10 % of an
* LSB. An on switch passes gate tunnelling current into the ladder below it,
* so the width is held there, and minimum L gives the least gate area for
* the Ron. At ff, 1.32 V, 125 C the gate current moves R3 by 0.043 % and
* off-switch leakage by 0.037 %.
XS4  S5   G4   S4   VSS sg13_lv_nmos w=40u l=0.13u ng=5
XS3  S4   G3   S3   VSS sg13_lv_nmos w=40u l=0.13u ng=5
XS2  S3   G2   S2   VSS sg13_lv_nmos w=40u l=0.13u ng=5
XS1  S2   G1   S1   VSS sg13_lv_nmos w=40u l=0.13u ng=5
XS0  S1   G0   S0   VSS sg13_lv_nmos w=40u l=0.13u ng=5

* ------------------------------------------------------------------------------
* Bit inverters
* ------------------------------------------------------------------------------

XI4P G4   TRIM4 VDD VDD sg13_lv_pmos w=1u   l=0.13u
XI4N G4   TRIM4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI3P G3   TRIM3 VDD VDD sg13_lv_pmos w=1u   l=0.13u
XI3N G3   TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI2P G2   TRIM2 VDD VDD sg13_lv_pmos w=1u   l=0.13u
XI2N G2   TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI1P G1   TRIM1 VDD VDD sg13_lv_pmos w=1u   l=0.13u
XI1N G1   TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI0P G0   TRIM0 VDD VDD sg13_lv_pmos w=1u   l=0.13u
XI0N G0   TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Base segment, lower part
* ------------------------------------------------------------------------------

* 2.5 kOhm below the switches. The gate current of every on switch returns
* through it, so it is small. It still lifts the switch sources to 19 mV or
* more, which keeps an off switch at negative VGS.
XRB  S0   VSS  VSS rppd w=1u l=9.46u

.ends vref_trim
