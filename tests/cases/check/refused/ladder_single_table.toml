# A ladder written as a single table
[ladder]
name = "r_f"
order = "mirror"
ring = "ptap"
dummies = true
sides.P = {a = "out1p", b = "fbp"}
sides.N = {a = "out1n", b = "fbn"}
