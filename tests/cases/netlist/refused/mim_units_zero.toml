[mirror]
kind = "nfet"
w = 2.0
l = 10.0
units = 2

[pair]
kind = "mim"
w = 10.0
l = 10.0
units = 0
