# Three sides: two outputs and their reference
[[group]]
name = "mirror"
order = "ABBA"
ring = "ptap"
dummies = true
sides.A = {d = "da", g = "gm", s = "vss"}
sides.B = {d = "db", g = "gm", s = "vss"}
sides.R = {d = "gm", g = "gm", s = "vss"}
