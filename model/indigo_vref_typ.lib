* indigo_vref_typ.lib    Verilog-A model card, typical corner
* Written by make model-card from the model bench at typ_1p20V_27C;
* do not edit.
.model indigo_vref_typ indigo_vref
+ vbe            = 0.6178579468
+ vgap           = 0.9798213951
+ xti            = 3.261911485
+ ndvbe          = 1.02277051
+ ndvbe_tc       = 0.0001720790136
+ r1             = 286189.9739
+ r0             = 36691.02229
+ r_tc1          = 0.0001593162199
+ r_tc2          = 3.961843641e-07
+ offset         = 9.613086064e-05
+ offset_tc1     = 6.612666897e-07
+ offset_tc2     = 3.425420669e-09
+ offset_line    = 0.0002503174869
+ tap            = 0.5897435897
+ offset_gain    = 1.263292774
+ mirror         = 1.999821664
+ mirror_tc1     = -5.09294221e-06
+ mirror_tc2     = 4.318875942e-08
+ line           = -0.0004163622825
+ vds_slope      = 0.01036925323
+ vds_slope_tc   = -9.64084102e-06
+ vds_slope_tc2  = 6.598839532e-08
+ vds_slope_line = -0.02283237063
+ r3_code0       = 64165.99847
+ step0          = 264.60391
+ step1          = 529.001334
+ step2          = 1059.4762
+ step3          = 2116.544483
+ step4          = 4230.197705
+ r3_tc1         = 0.0001622037894
+ r3_tc2         = 3.91830637e-07
+ switch_tc1     = 0.09574061409
+ switch_tc2     = 0.0001641923949
+ switch_line    = -15.05429177
+ idd_rest       = 1.233836564e-05
+ idd_off        = 1.477718e-08
