# A pair of one net
[nets]
pairs = [["da", "da"]]
