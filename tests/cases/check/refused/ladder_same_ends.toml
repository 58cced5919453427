# The centre runs between the ends of side P, so their segments cannot be told apart
[[ladder]]
name = "r_f"
order = "mirror"
ring = "ptap"
dummies = true
sides.P = {a = "out1p", b = "fbp"}
sides.N = {a = "out1n", b = "fbn"}
centre = {a = "fbp", b = "out1p"}
