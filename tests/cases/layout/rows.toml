# Rows that the layout tests build in Magic, as row sizes

# Two rows with a dummy inside, a diode-connected device whose drain and gate
# rails are joined by a strap, and a source on the ring's own net
[small_row]
device = "nfet"
w = 1.0
l = 0.5
pattern = "ABDBA/BACAB"
ring_net = "VSS"

[small_row.nets]
A = { d = "X", g = "X", s = "VSS" }
B = { d = "Y", g = "X", s = "VSS" }
C = { d = "Z", g = "G", s = "Y" }
