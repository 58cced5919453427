# The mirror of mirror_with_reference.toml with its sides given in reverse order
[[group]]
name = "mirror"
order = "ABBA"
ring = "ptap"
dummies = true
sides.R = {d = "gm", g = "gm", s = "vss"}
sides.B = {d = "db", g = "gm", s = "vss"}
sides.A = {d = "da", g = "gm", s = "vss"}
