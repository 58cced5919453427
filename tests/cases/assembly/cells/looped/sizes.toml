[cap]
kind = "mim"
w = 4.0
l = 3.0
