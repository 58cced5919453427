# A side with one end
[[ladder]]
name = "r_f"
order = "mirror"
ring = "ptap"
dummies = true
sides.P = {a = "out1p"}
sides.N = {a = "out1n", b = "fbn"}
