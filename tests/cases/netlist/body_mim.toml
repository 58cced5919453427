[nmos]
kind = "nfet"
w = 5.0
l = 4.0
units = 2

[pmos]
kind = "mim"
w = 10.0
l = 10.0
units = 2
