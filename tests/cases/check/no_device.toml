# Side A names nets that the layout holds, but no transistor has drain db and gate ga
[[group]]
name = "pair"
order = "ABBA"
ring = "ptap"
dummies = true
sides.A = {d = "db", g = "ga", s = "vss"}
sides.B = {d = "db", g = "gb", s = "vss"}
