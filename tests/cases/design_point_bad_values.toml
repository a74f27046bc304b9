# design point with a current that is no number

[core]
hbt      = "typ"
res      = "typ"
current  = "1.5 microamps"
tap      = 0.6
r1_scale = 0.96

[segments]
width         = "1u"
length_grid   = "0.01u"
r0_units_max  = 8
ratio_error   = 0.005
