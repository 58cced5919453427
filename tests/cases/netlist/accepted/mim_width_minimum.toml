[pair]
kind = "mim"
w = 2.0
l = 10.0
