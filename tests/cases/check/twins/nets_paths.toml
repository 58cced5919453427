# The gate of the left pair against the drain of the right pair, far apart
[nets]
switching = ["left/ga"]
quiet = ["right/da"]
