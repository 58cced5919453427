[pair]
kind = "pfet"
w = 0.42
l = 4.0
units = 2
