# A net name with a dot, which the check does not take as a separator
[[group]]
name = "pair"
order = "ABBA"
ring = "ptap"
dummies = true
sides.A = {d = "pair.da", g = "ga", s = "vss"}
sides.B = {d = "db", g = "gb", s = "vss"}
