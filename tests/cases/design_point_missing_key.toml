# design point without r1_scale

[core]
hbt      = "typ"
res      = "typ"
current  = "1.5u"
tap      = 0.6

[segments]
width         = "1u"
length_grid   = "0.01u"
r0_units_max  = 8
ratio_error   = 0.005
