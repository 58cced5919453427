# A table left open
[[group]
name = "pair"
order = "ABBA"
