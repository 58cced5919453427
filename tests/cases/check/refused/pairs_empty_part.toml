# A path with an empty part
[nets]
pairs = [["pair//da", "db"]]
