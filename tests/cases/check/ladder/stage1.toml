# R_F of both sides, with R_G on their centroid
[[ladder]]
name = "r_f"
order = "mirror"
ring = "ptap"
dummies = true
sides.P = {a = "out1p", b = "fbp"}
sides.N = {a = "out1n", b = "fbn"}
centre = {a = "fbp", b = "fbn"}
