# Unit arrays that the tests build in Magic, as unit_current_array parameters.
# Each letter is one bit of a DAC, or its reference R or pedestal P. A unit's
# drain is its bit's mid net and its cascode's drain the bit's output.

# The smallest binary set with a reference, in three rows with A at the centre
[small]
device = "pfet"
w = 2.5
l = 20.0
cascode_w = 2.5
cascode_l = 2.0
rows = 3
ring_net = "vdd"
units = { A = 1, B = 2, C = 4, R = 2 }

[small.nets]
A = { d = "mid0", g = "pbias", s = "vdd" }
B = { d = "mid1", g = "pbias", s = "vdd" }
C = { d = "mid2", g = "pbias", s = "vdd" }
R = { d = "mid_ref", g = "pbias", s = "vdd" }

[small.cascode_nets]
A = { d = "bit0", g = "pcasc", s = "mid0" }
B = { d = "bit1", g = "pcasc", s = "mid1" }
C = { d = "bit2", g = "pcasc", s = "mid2" }
R = { d = "pbias", g = "pcasc", s = "mid_ref" }

# Even counts in an even number of rows
[small_even]
device = "pfet"
w = 2.5
l = 20.0
cascode_w = 2.5
cascode_l = 2.0
rows = 4
ring_net = "vdd"
units = { A = 2, B = 4, C = 8, R = 2 }

[small_even.nets]
A = { d = "mid0", g = "pbias", s = "vdd" }
B = { d = "mid1", g = "pbias", s = "vdd" }
C = { d = "mid2", g = "pbias", s = "vdd" }
R = { d = "mid_ref", g = "pbias", s = "vdd" }

[small_even.cascode_nets]
A = { d = "bit0", g = "pcasc", s = "mid0" }
B = { d = "bit1", g = "pcasc", s = "mid1" }
C = { d = "bit2", g = "pcasc", s = "mid2" }
R = { d = "pbias", g = "pcasc", s = "mid_ref" }

# The trim DAC: six bits, a 32-unit pedestal and an 8-unit reference in seven rows
[dac]
device = "pfet"
w = 2.5
l = 20.0
cascode_w = 2.5
cascode_l = 2.0
rows = 7
ring_net = "vdd"
units = { A = 1, B = 2, C = 4, E = 8, F = 16, G = 32, P = 32, R = 8 }

[dac.nets]
A = { d = "mid0", g = "pbias", s = "vdd" }
B = { d = "mid1", g = "pbias", s = "vdd" }
C = { d = "mid2", g = "pbias", s = "vdd" }
E = { d = "mid3", g = "pbias", s = "vdd" }
F = { d = "mid4", g = "pbias", s = "vdd" }
G = { d = "mid5", g = "pbias", s = "vdd" }
P = { d = "mid_ped", g = "pbias", s = "vdd" }
R = { d = "mid_ref", g = "pbias", s = "vdd" }

[dac.cascode_nets]
A = { d = "bit0", g = "pcasc", s = "mid0" }
B = { d = "bit1", g = "pcasc", s = "mid1" }
C = { d = "bit2", g = "pcasc", s = "mid2" }
E = { d = "bit3", g = "pcasc", s = "mid3" }
F = { d = "bit4", g = "pcasc", s = "mid4" }
G = { d = "bit5", g = "pcasc", s = "mid5" }
P = { d = "out", g = "pcasc", s = "mid_ped" }
R = { d = "pbias", g = "pcasc", s = "mid_ref" }
