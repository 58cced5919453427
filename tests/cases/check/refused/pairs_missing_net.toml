# A pair whose second net the layout does not hold
[nets]
pairs = [["da", "dz"]]
