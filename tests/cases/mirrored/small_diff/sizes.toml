[input_pair]
kind = "nfet"
w = 1.0
l = 0.5
units = 2

[load]
kind = "pfet"
w = 1.0
l = 0.5
units = 2

[out_cap]
kind = "mim"
w = 4.0
l = 3.0
