# Size entries of ladder segments as a cell's sizes.toml holds them

[r_f]
kind = "xhigh_po"
w = 1.41
l = 6.74
units = 19

[r_g]
kind = "xhigh_po"
w = 1.41
l = 6.74
units = 2

[shortest]
kind = "xhigh_po"
w = 1.41
l = 0.51
units = 1
