* ==============================================================================
* vref_core.spice    Banba core: npn13G2 array, R0 and tapped R1
* ==============================================================================

* Self-heating is off (selft=0) in every npn13G2: at the microwatts of this
* core the rise is under 0.1 K, and the thermal node stalls the solver cold.

* ------------------------------------------------------------------------------
* One array unit: nine npn13G2 in parallel, diode connected
* ------------------------------------------------------------------------------

* Nine single instances per unit, because the kit draws every instance's area
* with 10 % sigma whatever Nx is. Matching comes from the instance count, and
* nine keep the trimmed PTAT residue inside the 3-sigma budget.
.subckt vref_core_unit C VSS
XQ1 C C VSS VSS npn13G2 Nx=1 selft=0
XQ2 C C VSS VSS npn13G2 Nx=1 selft=0
XQ3 C C VSS VSS npn13G2 Nx=1 selft=0
XQ4 C C VSS VSS npn13G2 Nx=1 selft=0
XQ5 C C VSS VSS npn13G2 Nx=1 selft=0
XQ6 C C VSS VSS npn13G2 Nx=1 selft=0
XQ7 C C VSS VSS npn13G2 Nx=1 selft=0
XQ8 C C VSS VSS npn13G2 Nx=1 selft=0
XQ9 C C VSS VSS npn13G2 Nx=1 selft=0
.ends vref_core_unit

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

.subckt vref_core A B TA TB VSS

* node-A unit, centre of the 3 x 3 array
XUA  A  VSS vref_core_unit

* node-B units, 1:8 for dVbe = (kT/q) ln 8
XUB1 E  VSS vref_core_unit
XUB2 E  VSS vref_core_unit
XUB3 E  VSS vref_core_unit
XUB4 E  VSS vref_core_unit
XUB5 E  VSS vref_core_unit
XUB6 E  VSS vref_core_unit
XUB7 E  VSS vref_core_unit
XUB8 E  VSS vref_core_unit

* Resistors from the sizing derivation at the design point (ip/design_point.toml).
* R0, R1A and R1B are equal rppd units at w = 1 um, so the heads keep their
* ratios exact. The heads drift less than the body, which the derivation takes
* into the zero-slope R1. R1 is drawn below that value, which cancels the PTAT
* slope that the amplifier's offset drift and the output leg's VDS add on the
* circuit. The layout draws the same units in one row, with TA and TB on unit
* boundaries. Its two dummy units and ring of dummy npn13G2 are tied to VSS,
* so LVS drops them and they are not listed here.

* ---- begin of the part written by ip/vref_core_segments.py from ip/design_point.toml
* Unit segment 7.3382 kOhm at 27 C, res_typ

* R0, 5 units, 36.69 kOhm for 1.5 uA of diode current at 27 C
XR0_1     B      R0_1   VSS rppd w=1u l=28.29u
XR0_2     R0_1   R0_2   VSS rppd w=1u l=28.29u
XR0_3     R0_2   R0_3   VSS rppd w=1u l=28.29u
XR0_4     R0_3   R0_4   VSS rppd w=1u l=28.29u
XR0_5     R0_4   E      VSS rppd w=1u l=28.29u

* R1A, 39 units, 286.19 kOhm (1.017 of zero slope), TA above 23 units
XR1A_1    A      R1A_1  VSS rppd w=1u l=28.29u
XR1A_2    R1A_1  R1A_2  VSS rppd w=1u l=28.29u
XR1A_3    R1A_2  R1A_3  VSS rppd w=1u l=28.29u
XR1A_4    R1A_3  R1A_4  VSS rppd w=1u l=28.29u
XR1A_5    R1A_4  R1A_5  VSS rppd w=1u l=28.29u
XR1A_6    R1A_5  R1A_6  VSS rppd w=1u l=28.29u
XR1A_7    R1A_6  R1A_7  VSS rppd w=1u l=28.29u
XR1A_8    R1A_7  R1A_8  VSS rppd w=1u l=28.29u
XR1A_9    R1A_8  R1A_9  VSS rppd w=1u l=28.29u
XR1A_10   R1A_9  R1A_10 VSS rppd w=1u l=28.29u
XR1A_11   R1A_10 R1A_11 VSS rppd w=1u l=28.29u
XR1A_12   R1A_11 R1A_12 VSS rppd w=1u l=28.29u
XR1A_13   R1A_12 R1A_13 VSS rppd w=1u l=28.29u
XR1A_14   R1A_13 R1A_14 VSS rppd w=1u l=28.29u
XR1A_15   R1A_14 R1A_15 VSS rppd w=1u l=28.29u
XR1A_16   R1A_15 TA     VSS rppd w=1u l=28.29u
XR1A_17   TA     R1A_17 VSS rppd w=1u l=28.29u
XR1A_18   R1A_17 R1A_18 VSS rppd w=1u l=28.29u
XR1A_19   R1A_18 R1A_19 VSS rppd w=1u l=28.29u
XR1A_20   R1A_19 R1A_20 VSS rppd w=1u l=28.29u
XR1A_21   R1A_20 R1A_21 VSS rppd w=1u l=28.29u
XR1A_22   R1A_21 R1A_22 VSS rppd w=1u l=28.29u
XR1A_23   R1A_22 R1A_23 VSS rppd w=1u l=28.29u
XR1A_24   R1A_23 R1A_24 VSS rppd w=1u l=28.29u
XR1A_25   R1A_24 R1A_25 VSS rppd w=1u l=28.29u
XR1A_26   R1A_25 R1A_26 VSS rppd w=1u l=28.29u
XR1A_27   R1A_26 R1A_27 VSS rppd w=1u l=28.29u
XR1A_28   R1A_27 R1A_28 VSS rppd w=1u l=28.29u
XR1A_29   R1A_28 R1A_29 VSS rppd w=1u l=28.29u
XR1A_30   R1A_29 R1A_30 VSS rppd w=1u l=28.29u
XR1A_31   R1A_30 R1A_31 VSS rppd w=1u l=28.29u
XR1A_32   R1A_31 R1A_32 VSS rppd w=1u l=28.29u
XR1A_33   R1A_32 R1A_33 VSS rppd w=1u l=28.29u
XR1A_34   R1A_33 R1A_34 VSS rppd w=1u l=28.29u
XR1A_35   R1A_34 R1A_35 VSS rppd w=1u l=28.29u
XR1A_36   R1A_35 R1A_36 VSS rppd w=1u l=28.29u
XR1A_37   R1A_36 R1A_37 VSS rppd w=1u l=28.29u
XR1A_38   R1A_37 R1A_38 VSS rppd w=1u l=28.29u
XR1A_39   R1A_38 VSS    VSS rppd w=1u l=28.29u

* R1B, 39 units, 286.19 kOhm (1.017 of zero slope), TB above 23 units
XR1B_1    B      R1B_1  VSS rppd w=1u l=28.29u
XR1B_2    R1B_1  R1B_2  VSS rppd w=1u l=28.29u
XR1B_3    R1B_2  R1B_3  VSS rppd w=1u l=28.29u
XR1B_4    R1B_3  R1B_4  VSS rppd w=1u l=28.29u
XR1B_5    R1B_4  R1B_5  VSS rppd w=1u l=28.29u
XR1B_6    R1B_5  R1B_6  VSS rppd w=1u l=28.29u
XR1B_7    R1B_6  R1B_7  VSS rppd w=1u l=28.29u
XR1B_8    R1B_7  R1B_8  VSS rppd w=1u l=28.29u
XR1B_9    R1B_8  R1B_9  VSS rppd w=1u l=28.29u
XR1B_10   R1B_9  R1B_10 VSS rppd w=1u l=28.29u
XR1B_11   R1B_10 R1B_11 VSS rppd w=1u l=28.29u
XR1B_12   R1B_11 R1B_12 VSS rppd w=1u l=28.29u
XR1B_13   R1B_12 R1B_13 VSS rppd w=1u l=28.29u
XR1B_14   R1B_13 R1B_14 VSS rppd w=1u l=28.29u
XR1B_15   R1B_14 R1B_15 VSS rppd w=1u l=28.29u
XR1B_16   R1B_15 TB     VSS rppd w=1u l=28.29u
XR1B_17   TB     R1B_17 VSS rppd w=1u l=28.29u
XR1B_18   R1B_17 R1B_18 VSS rppd w=1u l=28.29u
XR1B_19   R1B_18 R1B_19 VSS rppd w=1u l=28.29u
XR1B_20   R1B_19 R1B_20 VSS rppd w=1u l=28.29u
XR1B_21   R1B_20 R1B_21 VSS rppd w=1u l=28.29u
XR1B_22   R1B_21 R1B_22 VSS rppd w=1u l=28.29u
XR1B_23   R1B_22 R1B_23 VSS rppd w=1u l=28.29u
XR1B_24   R1B_23 R1B_24 VSS rppd w=1u l=28.29u
XR1B_25   R1B_24 R1B_25 VSS rppd w=1u l=28.29u
XR1B_26   R1B_25 R1B_26 VSS rppd w=1u l=28.29u
XR1B_27   R1B_26 R1B_27 VSS rppd w=1u l=28.29u
XR1B_28   R1B_27 R1B_28 VSS rppd w=1u l=28.29u
XR1B_29   R1B_28 R1B_29 VSS rppd w=1u l=28.29u
XR1B_30   R1B_29 R1B_30 VSS rppd w=1u l=28.29u
XR1B_31   R1B_30 R1B_31 VSS rppd w=1u l=28.29u
XR1B_32   R1B_31 R1B_32 VSS rppd w=1u l=28.29u
XR1B_33   R1B_32 R1B_33 VSS rppd w=1u l=28.29u
XR1B_34   R1B_33 R1B_34 VSS rppd w=1u l=28.29u
XR1B_35   R1B_34 R1B_35 VSS rppd w=1u l=28.29u
XR1B_36   R1B_35 R1B_36 VSS rppd w=1u l=28.29u
XR1B_37   R1B_36 R1B_37 VSS rppd w=1u l=28.29u
XR1B_38   R1B_37 R1B_38 VSS rppd w=1u l=28.29u
XR1B_39   R1B_38 VSS    VSS rppd w=1u l=28.29u
* ---- end of the written part

.ends vref_core
