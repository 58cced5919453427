# An order that ladders do not have
[[ladder]]
name = "r_f"
order = "ABBA"
ring = "ptap"
dummies = true
sides.P = {a = "out1p", b = "fbp"}
sides.N = {a = "out1n", b = "fbn"}
