# Quiet nets with no switching net to keep clear of
[nets]
pairs = [["da", "db"]]
quiet = ["ga"]
