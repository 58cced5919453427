# The pair of abba.toml with its two sides given in the other order
[[group]]
name = "pair"
order = "ABBA"
ring = "ptap"
dummies = true
sides.A = {d = "db", g = "gb", s = "vss"}
sides.B = {d = "da", g = "ga", s = "vss"}
