# The pair of abba.toml, declared in deep n-well
[[group]]
name = "pair"
order = "ABBA"
ring = "ptap"
dummies = true
dnwell = true
sides.A = {d = "da", g = "ga", s = "vss"}
sides.B = {d = "db", g = "gb", s = "vss"}
