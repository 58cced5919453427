# Matched groups of the small unit arrays, which share their letters and nets

[[group]]
name = "units"
order = "ABAB/BABA"
ring = "ntap"
dummies = true
sides.A = {d = "mid0", g = "pbias", s = "vdd"}
sides.B = {d = "mid1", g = "pbias", s = "vdd"}
sides.C = {d = "mid2", g = "pbias", s = "vdd"}
sides.R = {d = "mid_ref", g = "pbias", s = "vdd"}

[[group]]
name = "cascodes"
order = "ABAB/BABA"
ring = "ntap"
dummies = true
sides.A = {d = "bit0", g = "pcasc", s = "mid0"}
sides.B = {d = "bit1", g = "pcasc", s = "mid1"}
sides.C = {d = "bit2", g = "pcasc", s = "mid2"}
sides.R = {d = "pbias", g = "pcasc", s = "mid_ref"}
