# A ladder of three sides
[[ladder]]
name = "r_f"
order = "mirror"
ring = "ptap"
dummies = true
sides.P = {a = "out1p", b = "fbp"}
sides.N = {a = "out1n", b = "fbn"}
sides.M = {a = "outm", b = "fbm"}
