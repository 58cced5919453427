# A ladder without its ring
[[ladder]]
name = "r_f"
order = "mirror"
dummies = true
sides.P = {a = "out1p", b = "fbp"}
sides.N = {a = "out1n", b = "fbn"}
