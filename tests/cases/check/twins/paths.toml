# Each placed pair by the paths of its nets
[[group]]
name = "left"
order = "ABBA"
ring = "ptap"
dummies = true
sides.A = {d = "left/da", g = "left/ga", s = "vss"}
sides.B = {d = "left/db", g = "left/gb", s = "vss"}

[[group]]
name = "right"
order = "ABBA"
ring = "ptap"
dummies = true
sides.A = {d = "right/da", g = "right/ga", s = "vss"}
sides.B = {d = "right/db", g = "right/gb", s = "vss"}
