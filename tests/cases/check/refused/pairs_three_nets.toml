# A pair of three nets
[nets]
pairs = [["da", "db", "ga"]]
