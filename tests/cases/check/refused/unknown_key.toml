# A key that the format does not know
[[group]]
name = "pair"
order = "ABBA"
ring = "ptap"
dummies = true
tolerance = 0.05
sides.A = {d = "da", g = "ga", s = "vss"}
sides.B = {d = "db", g = "gb", s = "vss"}
