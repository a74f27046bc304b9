# design point with values unlike the project's, for the reader's tests

[core]
hbt      = "wcs"
res      = "bcs"
current  = "2.5u"
tap      = 0.55
r1_scale = 0.93

[segments]
width         = "2u"
length_grid   = 5e-9
r0_units_max  = 6
ratio_error   = 0.002
