# A plain name that both placed pairs hold
[nets]
pairs = [["da", "db"]]
