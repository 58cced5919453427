[notes]
w = 0.0
l = -1.0
units = 0
