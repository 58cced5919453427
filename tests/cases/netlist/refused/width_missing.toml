[mirror]
kind = "nfet"
w = 2.0
l = 10.0
units = 2

[pair]
kind = "nfet"
l = 4.0
units = 2
