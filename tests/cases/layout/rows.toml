# Rows that the layout tests build in Magic, as row sizes

# Two rows with a dummy inside, a diode-connected device whose drain and gate
# rails are joined by a strap, and a source on the ring's own net
[small_row]
device = "nfet"
w = 1.0
l = 0.5
pattern = "ABDBA/BACAB"
ring_net = "VSS"
dummies = true

[small_row.nets]
A = { d = "X", g = "X", s = "VSS" }
B = { d = "Y", g = "X", s = "VSS" }
C = { d = "Z", g = "G", s = "Y" }

# One row whose matched pair crosses its rails at the centre, between two
# diode-connected devices
[crossing_row]
device = "pfet"
w = 2.0
l = 1.0
pattern = "CABBAR"
ring_net = "VDD"
dummies = true
pairs = [["A", "B"]]

[crossing_row.nets]
A = { d = "DA", g = "G", s = "VDD" }
B = { d = "DB", g = "G", s = "VDD" }
C = { d = "C", g = "C", s = "VDD" }
R = { d = "R", g = "R", s = "VDD" }

# Three rows without dummies, as an unmatched bank is drawn
[bank]
device = "nfet"
w = 1.0
l = 1.0
pattern = "AAA/ABA/AAA"
ring_net = "VSS"
dummies = false

[bank.nets]
A = { d = "OUT", g = "BIAS", s = "VSS" }
B = { d = "BIAS", g = "BIAS", s = "VSS" }
