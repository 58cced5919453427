[mirror]
kind = "nfet"
w = 2.0
l = 10.0
units = 2

[pair]
kind = "nfet"
w = 5.0
l = -1.0
units = 2
