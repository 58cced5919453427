# One pair declared in two-row order
[[group]]
name = "pair"
order = "ABAB/BABA"
ring = "ptap"
dummies = true
sides.A = {d = "da", g = "ga", s = "vss"}
sides.B = {d = "db", g = "gb", s = "vss"}
