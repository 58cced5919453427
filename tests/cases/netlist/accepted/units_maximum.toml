[pair]
kind = "nfet"
w = 5.0
l = 4.0
units = 256
