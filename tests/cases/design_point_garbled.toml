# design point with a line that is not TOML

[core]
hbt      = "typ"
res      = "typ"
current  = 1.5u
tap      = 0.6
r1_scale = 0.96

[segments]
width         = "1u"
length_grid   = "0.01u"
r0_units_max  = 8
ratio_error   = 0.005
