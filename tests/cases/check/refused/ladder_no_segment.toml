# A ladder in a layout that holds no resistor
[[ladder]]
name = "r_f"
order = "mirror"
ring = "ptap"
dummies = true
sides.P = {a = "da", b = "vss"}
sides.N = {a = "db", b = "vss"}
