# A matched group of three rows whose centre gates lie more than 15 um from
# every side of its ring, as row parameters

device = "nfet"
w = 10.0
l = 2.0
pattern = "ABABABABAB/BABABABABA/ABABABABAB"
ring_net = "vss"
dummies = true
pairs = [["A", "B"]]

[nets]
A = { d = "da", g = "ga", s = "src" }
B = { d = "db", g = "gb", s = "src" }
