* indigo_vref_typ.lib    Verilog-A model card, typical corner
* Written by make model-card from the model bench at typ_1p20V_27C;
* do not edit.
.model indigo_vref_typ indigo_vref
+ vbe            = 0.6178575006
+ vgap           = 0.9798196402
+ xti            = 3.26200745
+ ndvbe          = 1.022764725
+ ndvbe_tc       = 0.000172048535
+ r1             = 286189.9739
+ r0             = 36691.02229
+ r_tc1          = 0.0001593162199
+ r_tc2          = 3.961843641e-07
+ offset         = 9.612923805e-05
+ offset_tc1     = 6.611968638e-07
+ offset_tc2     = 3.424258494e-09
+ offset_line    = 0.0002503101095
+ tap            = 0.5897435897
+ offset_gain    = 1.263303
+ mirror         = 1.999821662
+ mirror_tc1     = -5.09291556e-06
+ mirror_tc2     = 4.318879499e-08
+ line           = -0.0004163579894
+ vds_slope      = 0.01036925561
+ vds_slope_tc   = -9.640856559e-06
+ vds_slope_tc2  = 6.598834975e-08
+ vds_slope_line = -0.02283233585
+ r3_code0       = 64165.99848
+ step0          = 264.603909
+ step1          = 529.001333
+ step2          = 1059.4762
+ step3          = 2116.544482
+ step4          = 4230.197704
+ r3_tc1         = 0.000162203788
+ r3_tc2         = 3.918305954e-07
+ switch_tc1     = 0.09574064609
+ switch_tc2     = 0.0001641930443
+ switch_line    = -15.05427573
+ idd_rest       = 1.182903804e-05
+ idd_off        = 8.573895e-09
