# dummies given as a string
[[group]]
name = "pair"
order = "ABBA"
ring = "ptap"
dummies = "yes"
sides.A = {d = "da", g = "ga", s = "vss"}
sides.B = {d = "db", g = "gb", s = "vss"}
