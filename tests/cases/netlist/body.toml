[nmos]
kind = "nfet"
w = 5.0
l = 4.0
units = 2

[pmos]
kind = "pfet"
w = 5.0
l = 4.0
units = 2
