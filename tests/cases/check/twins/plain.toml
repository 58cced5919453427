# The pair's own net names, which both placed pairs hold
[[group]]
name = "pair"
order = "ABBA"
ring = "ptap"
dummies = true
sides.A = {d = "da", g = "ga", s = "vss"}
sides.B = {d = "db", g = "gb", s = "vss"}
