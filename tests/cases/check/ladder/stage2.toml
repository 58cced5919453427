# R3 and R4 of both sides, two entries in one ladder
[[ladder]]
name = "r3"
order = "mirror"
ring = "ptap"
dummies = true
sides.P = {a = "out1p", b = "sump"}
sides.N = {a = "out1n", b = "sumn"}

[[ladder]]
name = "r4"
order = "mirror"
ring = "ptap"
dummies = true
sides.P = {a = "sump", b = "outn"}
sides.N = {a = "sumn", b = "outp"}
