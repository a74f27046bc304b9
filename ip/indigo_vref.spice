* ==============================================================================
* indigo_vref.spice    Top cell of the 0.500 V reference
* ==============================================================================

.subckt indigo_vref VDD VSS VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

XCORE A    B   TA  TB  VSS vref_core
XMIR  VDD  VSS PG  A   B   VREF vref_mirror
XAMP  VDD  VSS TB  TA  PG  HOLDB EN vref_amp
XTRIM VREF VSS VDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 vref_trim
XSU   VDD  VSS A   TA  HOLDB EN vref_startup

* ------------------------------------------------------------------------------
* Route loads between blocks
* ------------------------------------------------------------------------------

XCPG  PG    VSS cparasitic c=20f
XCA   A     VSS cparasitic c=10f
XCB   B     VSS cparasitic c=10f
XCTA  TA    VSS cparasitic c=10f
XCTB  TB    VSS cparasitic c=10f
XCREF VREF  VSS cparasitic c=20f
XCHB  HOLDB VSS cparasitic c=5f
XCEN  EN    VSS cparasitic c=10f

.ends indigo_vref
