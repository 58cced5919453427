[pair]
kind = "nfet"
w = 5.0
l = 0.5
units = 2
