[mirror]
kind = "nfet"
w = 2.0
l = 10.0
units = 2

[pair]
kind = "mim"
w = 1.99
l = 10.0
