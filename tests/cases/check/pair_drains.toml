# The drains of the two sides, which must see the same wiring
[nets]
pairs = [["da", "db"]]
