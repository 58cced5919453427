# Cascode mirrors that the tests build in Magic, as cascode_mirror parameters.
# A and B are the two loads and R the reference, whose mirror gate is its
# cascode's drain; every cascode gate is on one bias net.

# The stage-A loads of ia_ota_fd in two rows, each side's centroid on the centre
[ota_load]
device = "pfet"
w = 2.0
l = 4.0
cascode_w = 2.0
cascode_l = 1.0
pattern = "ABRBA/BARAB"
ring_net = "vdd"
pairs = [["A", "B"]]

[ota_load.nets]
A = { d = "load_p", g = "cm_ctrl", s = "vdd" }
B = { d = "load_n", g = "cm_ctrl", s = "vdd" }
R = { d = "load_r", g = "cm_ctrl", s = "vdd" }

[ota_load.cascode_nets]
A = { d = "stage_p", g = "casc_bias", s = "load_p" }
B = { d = "stage_n", g = "casc_bias", s = "load_n" }
R = { d = "cm_ctrl", g = "casc_bias", s = "load_r" }

# The same loads in one row, which crosses each pair at its centre
[pfet_one_row]
device = "pfet"
w = 2.0
l = 4.0
cascode_w = 2.0
cascode_l = 1.0
pattern = "ABRRBA"
ring_net = "vdd"
pairs = [["A", "B"]]

[pfet_one_row.nets]
A = { d = "load_p", g = "cm_ctrl", s = "vdd" }
B = { d = "load_n", g = "cm_ctrl", s = "vdd" }
R = { d = "load_r", g = "cm_ctrl", s = "vdd" }

[pfet_one_row.cascode_nets]
A = { d = "stage_p", g = "casc_bias", s = "load_p" }
B = { d = "stage_n", g = "casc_bias", s = "load_n" }
R = { d = "cm_ctrl", g = "casc_bias", s = "load_r" }

# An nfet mirror in one row, its pair named B first, the mirror row the wider
[nfet_one_row]
device = "nfet"
w = 2.0
l = 4.0
cascode_w = 2.0
cascode_l = 1.0
pattern = "ABRRBA"
ring_net = "vss"
pairs = [["B", "A"]]

[nfet_one_row.nets]
A = { d = "mid_a", g = "ref", s = "vss" }
B = { d = "mid_b", g = "ref", s = "vss" }
R = { d = "mid_r", g = "ref", s = "vss" }

[nfet_one_row.cascode_nets]
A = { d = "out_a", g = "casc_bias", s = "mid_a" }
B = { d = "out_b", g = "casc_bias", s = "mid_b" }
R = { d = "ref", g = "casc_bias", s = "mid_r" }

# An nfet mirror in two rows whose cascode row is the wider
[nfet_two_rows]
device = "nfet"
w = 1.0
l = 1.0
cascode_w = 2.0
cascode_l = 2.0
pattern = "ABRBA/BARAB"
ring_net = "vss"
pairs = [["A", "B"]]

[nfet_two_rows.nets]
A = { d = "mid_a", g = "ref", s = "vss" }
B = { d = "mid_b", g = "ref", s = "vss" }
R = { d = "mid_r", g = "ref", s = "vss" }

[nfet_two_rows.cascode_nets]
A = { d = "out_a", g = "casc_bias", s = "mid_a" }
B = { d = "out_b", g = "casc_bias", s = "mid_b" }
R = { d = "ref", g = "casc_bias", s = "mid_r" }
