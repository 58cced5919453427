# Pairs given as one string
[nets]
pairs = "da db"
