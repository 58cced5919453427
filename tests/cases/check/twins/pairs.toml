# The drains of the left pair against those of the right pair
[nets]
pairs = [["left/da", "right/da"], ["left/db", "right/db"]]
