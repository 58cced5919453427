# Size entries of ladder segments that the netlist check must refuse, each with its error

[[refused]]
entry = { kind = "xhigh_po", w = 0.69, l = 6.74, units = 19 }
error = "w: width 0.69 um is outside 1.41 um to 1.41 um"

[[refused]]
entry = { kind = "xhigh_po", w = 1.42, l = 6.74, units = 19 }
error = "w: width 1.42 um is outside 1.41 um to 1.41 um"

[[refused]]
entry = { kind = "xhigh_po", w = 1.41, l = 0.5, units = 19 }
error = "l: length 0.5 um is below the minimum of 0.51 um"

[[refused]]
entry = { kind = "xhigh_po", w = 1.41, l = 6.745, units = 19 }
error = "l: length of 6.745 um is not a multiple of 0.01 um"

[[refused]]
entry = { kind = "xhigh_po", w = 1.41, units = 19 }
error = "l: length is missing"

[[refused]]
entry = { kind = "xhigh_po", w = 1.41, l = 6.74, units = 257 }
error = "units: unit count must be at most 256, not 257"

[[refused]]
entry = { kind = "xhigh_po", w = 1.41, l = 6.74, units = 0 }
error = "units: unit count must be at least 1, not 0"
