# An order type that the check cannot judge
[[group]]
name = "pair"
order = "AABB"
ring = "ptap"
dummies = true
sides.A = {d = "da", g = "ga", s = "vss"}
sides.B = {d = "db", g = "gb", s = "vss"}
