# One net in two pairs
[nets]
pairs = [["da", "db"], ["da", "ga"]]
