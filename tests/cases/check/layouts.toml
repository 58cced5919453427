# Groups that the check's tests draw with the library. Every group uses the
# nets da, db, ga, gb and vss, so that one match.toml declares several layouts.

# The library's two pair orders
[abba]
primitive = "common_centroid_pair"
device = "nfet"
w = 1.0
l = 0.5
fingers = 2
order = "ABBA"
drain_a = "da"
gate_a = "ga"
source_a = "vss"
drain_b = "db"
gate_b = "gb"
source_b = "vss"
ring_net = "vss"

[abab_over_baba]
primitive = "common_centroid_pair"
device = "nfet"
w = 1.0
l = 0.5
fingers = 4
order = "ABAB/BABA"
drain_a = "da"
gate_a = "ga"
source_a = "vss"
drain_b = "db"
gate_b = "gb"
source_b = "vss"
ring_net = "vss"

# Rows drawn from a pattern, without crossing rails, so that the units sit at
# exactly one pitch from each other
[abba_row]
primitive = "device_row"
device = "nfet"
w = 1.0
l = 0.5
pattern = "ABBA"
ring_net = "vss"
dummies = true
nets.A = {d = "da", g = "ga", s = "vss"}
nets.B = {d = "db", g = "gb", s = "vss"}

[aabb]
primitive = "device_row"
device = "nfet"
w = 1.0
l = 0.5
pattern = "AABB"
ring_net = "vss"
dummies = true
nets.A = {d = "da", g = "ga", s = "vss"}
nets.B = {d = "db", g = "gb", s = "vss"}

[abab_row]
primitive = "device_row"
device = "nfet"
w = 1.0
l = 0.5
pattern = "ABAB"
ring_net = "vss"
dummies = true
nets.A = {d = "da", g = "ga", s = "vss"}
nets.B = {d = "db", g = "gb", s = "vss"}

# Two rows that are each mirror symmetric, with a common centroid, but which a
# half turn maps onto the other side
[abba_over_baab]
primitive = "device_row"
device = "nfet"
w = 1.0
l = 0.5
pattern = "ABBA/BAAB"
ring_net = "vss"
dummies = true
nets.A = {d = "da", g = "ga", s = "vss"}
nets.B = {d = "db", g = "gb", s = "vss"}

# A mirror with its reference R at the centre of two rows
[mirror_with_reference]
primitive = "device_row"
device = "nfet"
w = 1.0
l = 0.5
pattern = "ABRBA/ABRBA"
ring_net = "vss"
dummies = true
nets.A = {d = "da", g = "gm", s = "vss"}
nets.B = {d = "db", g = "gm", s = "vss"}
nets.R = {d = "gm", g = "gm", s = "vss"}
