# Pairs that the matched wiring tests build, as pair parameters. Each side has
# its own drain and gate, and the two sides share their source.

[nfet_one_row]
device = "nfet"
w = 2.0
l = 1.0
fingers = 4
order = "ABBA"
drain_a = "da"
gate_a = "ga"
source_a = "src"
drain_b = "db"
gate_b = "gb"
source_b = "src"
ring_net = "vss"

[pfet_one_row]
device = "pfet"
w = 2.0
l = 1.0
fingers = 4
order = "ABBA"
drain_a = "da"
gate_a = "ga"
source_a = "src"
drain_b = "db"
gate_b = "gb"
source_b = "src"
ring_net = "vdd"

[nfet_two_rows]
device = "nfet"
w = 2.0
l = 1.0
fingers = 4
order = "ABAB/BABA"
drain_a = "da"
gate_a = "ga"
source_a = "src"
drain_b = "db"
gate_b = "gb"
source_b = "src"
ring_net = "vss"

[pfet_two_rows]
device = "pfet"
w = 2.0
l = 1.0
fingers = 4
order = "ABAB/BABA"
drain_a = "da"
gate_a = "ga"
source_a = "src"
drain_b = "db"
gate_b = "gb"
source_b = "src"
ring_net = "vdd"
