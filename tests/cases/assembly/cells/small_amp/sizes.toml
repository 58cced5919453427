[r_f]
kind = "xhigh_po"
w = 1.41
l = 4.0
units = 2

[r_g]
kind = "xhigh_po"
w = 1.41
l = 4.0
units = 1

# One size with the load capacitor of small_ota, so that every capacitor is one cell
[feedback]
kind = "mim"
w = 4.0
l = 3.0
