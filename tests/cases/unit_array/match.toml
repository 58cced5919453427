# Matched groups of the trim DAC's unit array: the current units and their cascodes

[[group]]
name = "units"
order = "ABAB/BABA"
ring = "ntap"
dummies = true
sides.A = {d = "mid0", g = "pbias", s = "vdd"}
sides.B = {d = "mid1", g = "pbias", s = "vdd"}
sides.C = {d = "mid2", g = "pbias", s = "vdd"}
sides.E = {d = "mid3", g = "pbias", s = "vdd"}
sides.F = {d = "mid4", g = "pbias", s = "vdd"}
sides.G = {d = "mid5", g = "pbias", s = "vdd"}
sides.P = {d = "mid_ped", g = "pbias", s = "vdd"}
sides.R = {d = "mid_ref", g = "pbias", s = "vdd"}

[[group]]
name = "cascodes"
order = "ABAB/BABA"
ring = "ntap"
dummies = true
sides.A = {d = "bit0", g = "pcasc", s = "mid0"}
sides.B = {d = "bit1", g = "pcasc", s = "mid1"}
sides.C = {d = "bit2", g = "pcasc", s = "mid2"}
sides.E = {d = "bit3", g = "pcasc", s = "mid3"}
sides.F = {d = "bit4", g = "pcasc", s = "mid4"}
sides.G = {d = "bit5", g = "pcasc", s = "mid5"}
sides.P = {d = "out", g = "pcasc", s = "mid_ped"}
sides.R = {d = "pbias", g = "pcasc", s = "mid_ref"}
