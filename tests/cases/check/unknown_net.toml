# Side B names a net that no label of the layout carries
[[group]]
name = "pair"
order = "ABBA"
ring = "ptap"
dummies = true
sides.A = {d = "da", g = "ga", s = "vss"}
sides.B = {d = "dz", g = "gb", s = "vss"}
