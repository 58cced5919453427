# The pair of abba.toml, declared with an n-tap ring that it does not have
[[group]]
name = "pair"
order = "ABBA"
ring = "ntap"
dummies = true
sides.A = {d = "da", g = "ga", s = "vss"}
sides.B = {d = "db", g = "gb", s = "vss"}
