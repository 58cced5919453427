[pair]
kind = "nfet"
w = 5.0 um
