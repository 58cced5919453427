# A group of one side has nothing to match
[[group]]
name = "pair"
order = "ABBA"
ring = "ptap"
dummies = true
sides.A = {d = "da", g = "ga", s = "vss"}
