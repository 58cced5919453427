[pair]
kind = "nfet"
w = 5
l = 4
units = 2
