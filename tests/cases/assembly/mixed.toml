[unit]
kind = "nfet"
w = 1.0
l = 0.5
units = 2

[odd]
kind = "nfet"
w = 1.0
l = 0.5
units = 4

[wide]
kind = "nfet"
w = 2.0
l = 0.5
units = 2

[long]
kind = "nfet"
w = 1.0
l = 1.0
units = 2

[pmos]
kind = "pfet"
w = 1.0
l = 0.5
units = 2

[cap]
kind = "mim"
w = 4.0
l = 3.0
