// ==============================================================================
// indigo_vref.va    Behavioural model of the 0.500 V reference
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

module indigo_vref(VDD, VSS, VREF, EN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4);

inout VDD, VSS, VREF, EN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4;
electrical VDD, VSS, VREF, EN, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4;

// ------------------------------------------------------------------------------
// Parameters, fitted at one corner by benches/model.py
// ------------------------------------------------------------------------------

// reference point
parameter real tref           = 27.0;                     // C
parameter real vdd_ref        = 1.2;                      // V

// core
parameter real vbe            = 0.70;                     // V, node-A unit at tref
parameter real vgap           = 1.17;                     // V
parameter real xti            = 3.0;
parameter real ndvbe          = 1.0;
parameter real ndvbe_tc       = 0.0;                      // 1/K
parameter real r1             = 286.0e3 from (0:inf);     // Ohm
parameter real r0             = 36.7e3  from (0:inf);     // Ohm
parameter real r_tc1          = 0.0;                      // 1/K
parameter real r_tc2          = 0.0;                      // 1/K^2

// amplifier offset at the taps
parameter real offset         = 0.0;                      // V
parameter real offset_tc1     = 0.0;                      // V/K
parameter real offset_tc2     = 0.0;                      // V/K^2
parameter real offset_line    = 0.0;                      // V/V
parameter real tap            = 0.5897  from (0:1];
parameter real offset_gain    = 1.0;

// mirror, OUT over leg A
parameter real mirror         = 2.0     from (0:inf);
parameter real mirror_tc1     = 0.0;                      // 1/K
parameter real mirror_tc2     = 0.0;                      // 1/K^2
parameter real line           = 0.0;                      // 1/V
parameter real vds_slope      = 0.0;                      // 1/V
parameter real vds_slope_tc   = 0.0;                      // 1/(V K)
parameter real vds_slope_tc2  = 0.0;                      // 1/(V K^2)
parameter real vds_slope_line = 0.0;                      // 1/V^2

// trim ladder
parameter real r3_code0       = 64.1e3  from (0:inf);     // Ohm
parameter real step0          = 266.0;                    // Ohm
parameter real step1          = 532.0;                    // Ohm
parameter real step2          = 1064.0;                   // Ohm
parameter real step3          = 2128.0;                   // Ohm
parameter real step4          = 4256.0;                   // Ohm
parameter real r3_tc1         = 0.0;                      // 1/K
parameter real r3_tc2         = 0.0;                      // 1/K^2
parameter real switch_tc1     = 0.0;                      // Ohm/K
parameter real switch_tc2     = 0.0;                      // Ohm/K^2
parameter real switch_line    = 0.0;                      // Ohm/V

// supply current besides the core legs
parameter real idd_rest       = 10.0e-6;                  // A

// supply current with EN low
parameter real idd_off        = 1.0e-9;                   // A

real t, dt, ut, dvdd, enabled;
real vbe1, dvbe, rscale, vos, icore;
real ratio, slope, iout;
real b0, b1, b2, b3, b4, switches_on, r3;

analog begin

  // temperature and supply
  t    = $temperature;
  dt   = t - (tref + `P_CELSIUS0);
  ut   = `P_K * t / `P_Q;
  dvdd = V(VDD, VSS) - vdd_ref;

  // enable, CMOS level
  enabled = V(EN, VSS) > 0.5 * V(VDD, VSS) ? 1.0 : 0.0;

  // core current, Vbe1/R1 + dVbe/R0
  vbe1   = vgap - (vgap - vbe) * t / (tref + `P_CELSIUS0)
           - xti * ut * ln(t / (tref + `P_CELSIUS0));
  dvbe   = (ndvbe + ndvbe_tc * dt) * ut * ln(8.0);
  rscale = 1.0 + r_tc1 * dt + r_tc2 * dt * dt;
  vos    = (offset + offset_tc1 * dt + offset_tc2 * dt * dt + offset_line * dvdd) / tap;
  icore  = vbe1 / (r1 * rscale) + (dvbe + offset_gain * vos) / (r0 * rscale);

  // output leg, two units against leg A
  ratio = mirror * (1.0 + mirror_tc1 * dt + mirror_tc2 * dt * dt + line * dvdd);
  slope = vds_slope + vds_slope_tc * dt + vds_slope_tc2 * dt * dt + vds_slope_line * dvdd;
  iout  = ratio * icore * (1.0 + slope * (vbe1 - V(VREF, VSS)));

  // trim code, CMOS levels
  b0 = V(TRIM0, VSS) > 0.5 * V(VDD, VSS) ? 1.0 : 0.0;
  b1 = V(TRIM1, VSS) > 0.5 * V(VDD, VSS) ? 1.0 : 0.0;
  b2 = V(TRIM2, VSS) > 0.5 * V(VDD, VSS) ? 1.0 : 0.0;
  b3 = V(TRIM3, VSS) > 0.5 * V(VDD, VSS) ? 1.0 : 0.0;
  b4 = V(TRIM4, VSS) > 0.5 * V(VDD, VSS) ? 1.0 : 0.0;
  switches_on = 5.0 - (b0 + b1 + b2 + b3 + b4);

  // R3 of the ladder
  r3 = (r3_code0 + b0 * step0 + b1 * step1 + b2 * step2 + b3 * step3 + b4 * step4)
       * (1.0 + r3_tc1 * dt + r3_tc2 * dt * dt)
       + switches_on * (switch_tc1 * dt + switch_tc2 * dt * dt + switch_line * dvdd);

  // branches
  I(VDD, VREF) <+ enabled * iout;
  I(VREF, VSS) <+ V(VREF, VSS) / r3;
  I(VDD, VSS)  <+ enabled * (2.0 * icore + idd_rest) + (1.0 - enabled) * idd_off;

end

endmodule
