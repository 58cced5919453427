# Two sides with the same nets, drain and source swapped, cannot be told apart
[[group]]
name = "pair"
order = "ABBA"
ring = "ptap"
dummies = true
sides.A = {d = "da", g = "ga", s = "vss"}
sides.B = {d = "vss", g = "ga", s = "da"}
