[pair]
kind = "mim"
w = 30.0
l = 10.0
