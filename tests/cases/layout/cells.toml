# Cells that the layout tests build in Magic, as pair sizes

[small_pair]
device = "nfet"
w = 2.0
l = 1.0
fingers = 2
order = "ABBA"
drain_a = "DA"
gate_a = "GA"
source_a = "S"
drain_b = "DB"
gate_b = "GB"
source_b = "S"
ring_net = "VSS"

[pfet_pair]
device = "pfet"
w = 2.0
l = 1.0
fingers = 4
order = "ABAB/BABA"
drain_a = "DA"
gate_a = "G"
source_a = "VDD"
drain_b = "DB"
gate_b = "G"
source_b = "VDD"
ring_net = "VDD"
