[pair]
kind = "mim"
w = 10.0
l = 2.0
