# Ladders that the tests build, check and extract. The resistors of each matched
# pair must be wired as images of each other. Where every row reads backwards as
# itself with the letters exchanged, images maps each end net to its match and the
# image lies in the mirrored column of the same row; otherwise the image is turned
# half round the centre. A ladder with gains also has its resistances measured in
# ngspice; each gain is plus + sum(over) / sum(under).

# Stage 1 in one row: R_F(p) of 19 segments, R_G of 2, R_F(n) of 19
[stage1_row]
width = 1.41
length = 6.74
pattern = "PPPPPPPPPPPPPPPPPPPGGNNNNNNNNNNNNNNNNNNN"
resistors = { P = ["out1p", "fbp"], G = ["fbp", "fbn"], N = ["fbn", "out1n"] }
ring_net = "vss"
images = { out1p = "out1n", fbp = "fbn" }
matched = [["P", "N"]]
gains = [{ name = "G1", over = ["P", "N"], under = ["G"], plus = 1.0, target = 20.0 }]

# Stage 1 folded into two rows of 20
[stage1_rows]
width = 1.41
length = 6.74
pattern = "PPPPPPPPPPPPPPPPPPPG/GNNNNNNNNNNNNNNNNNNN"
resistors = { P = ["out1p", "fbp"], G = ["fbp", "fbn"], N = ["fbn", "out1n"] }
ring_net = "vss"
matched = [["P", "N"]]
gains = [{ name = "G1", over = ["P", "N"], under = ["G"], plus = 1.0, target = 20.0 }]

# Stage 2 in two rows, each R3 a run of 2 in the middle of its R4
[stage2_runs]
width = 1.41
length = 6.74
pattern = "BBBBBBBBBBBBBBBBBBBBAABBBBBBBBBBBBBBBBBBBB/EEEEEEEEEEEEEEEEEEEECCEEEEEEEEEEEEEEEEEEEE"
resistors = { A = ["out1p", "sum_p"], B = ["sum_p", "outn"], C = ["out1n", "sum_n"], E = ["sum_n", "outp"] }
ring_net = "vss"
matched = [["B", "E"], ["A", "C"]]
gains = [{ name = "G2 of the p side", over = ["B"], under = ["A"], plus = 0.0, target = 20.0 },
         { name = "G2 of the n side", over = ["E"], under = ["C"], plus = 0.0, target = 20.0 }]

# Stage 2 in two rows, the segments of each R3 spread among those of its R4
[stage2_interleaved]
width = 1.41
length = 6.74
pattern = "BBBBBBBBBBABBBBBBBBBBBBBBBBBBBBABBBBBBBBBB/EEEEEEEEEECEEEEEEEEEEEEEEEEEEEECEEEEEEEEEE"
resistors = { A = ["out1p", "sum_p"], B = ["sum_p", "outn"], C = ["out1n", "sum_n"], E = ["sum_n", "outp"] }
ring_net = "vss"
matched = [["B", "E"], ["A", "C"]]
gains = [{ name = "G2 of the p side", over = ["B"], under = ["A"], plus = 0.0, target = 20.0 },
         { name = "G2 of the n side", over = ["E"], under = ["C"], plus = 0.0, target = 20.0 }]

# Stage 2 in one row, interleaved as above
[stage2_row]
width = 1.41
length = 6.74
pattern = "BBBBBBBBBBABBBBBBBBBBBBBBBBBBBBABBBBBBBBBBEEEEEEEEEECEEEEEEEEEEEEEEEEEEEECEEEEEEEEEE"
resistors = { A = ["out1p", "sum_p"], B = ["sum_p", "outn"], C = ["out1n", "sum_n"], E = ["sum_n", "outp"] }
ring_net = "vss"
images = { out1p = "out1n", sum_p = "sum_n", outn = "outp" }
matched = [["B", "E"], ["A", "C"]]
gains = [{ name = "G2 of the p side", over = ["B"], under = ["A"], plus = 0.0, target = 20.0 },
         { name = "G2 of the n side", over = ["E"], under = ["C"], plus = 0.0, target = 20.0 }]

# Two resistors alternating in common-centroid order, every link on a track
[alternating]
width = 1.41
length = 2.0
pattern = "ABABABAB/BABABABA"
resistors = { A = ["x", "y"], B = ["y", "z"] }
ring_net = "vss"

# A resistor whose rows are not next to each other, so a link joins two channels
[split_link]
width = 1.41
length = 2.0
pattern = "AAAA/BBBB/AAAA"
resistors = { A = ["x", "y"], B = ["y", "z"] }
ring_net = "vss"

# Extra dummies inside the rows, tied to the ring's net by rails
[inner_dummies]
width = 1.41
length = 1.0
pattern = "ADDA/DAAD"
resistors = { A = ["x", "y"] }
ring_net = "vss"

# A resistor that ends on the ring's net
[ring_end]
width = 1.41
length = 1.0
pattern = "AABB"
resistors = { A = ["x", "y"], B = ["y", "vss"] }
ring_net = "vss"

# The narrowest segment at its least length, in three rows on another ring net
[narrow]
width = 0.35
length = 0.51
pattern = "ABAB/BABA/ABAB"
resistors = { A = ["x", "y"], B = ["y", "z"] }
ring_net = "gnd"

# The widest segment, without end dummies
[wide]
width = 5.73
length = 6.0
pattern = "AB"
resistors = { A = ["x", "y"], B = ["y", "z"] }
ring_net = "vss"
dummies = false

# Ladders in the order of matched_pattern, taken from order. Each row is its own
# mirror image with the sides exchanged; images maps each end net of side p to
# its match of side n, and capacitance asks for the wiring's capacitance too.

# Stage 1 of ia_amp in two rows, R_G on the axis
[stage1_matched]
width = 1.41
length = 6.74
pattern = "DNPPNNPPNNGPPNNPPNNPD/PNNPPNNPPNGPNNPPNNPPN"
resistors = { P = ["out1p", "fbp"], G = ["fbp", "fbn"], N = ["fbn", "out1n"] }
ring_net = "vss"
order = { pairs = [["P", "N", 19]], rows = 2, centre = ["G", 2] }
images = { out1p = "out1n", fbp = "fbn" }
matched = [["P", "N"]]
capacitance = true
gains = [{ name = "G1", over = ["P", "N"], under = ["G"], plus = 1.0, target = 20.0 }]

# Stage 2 of ia_amp in four rows
[stage2_matched]
width = 1.41
length = 6.74
pattern = "DNPPNNPPNNPNPPNNPPNNPD/PNNPPNNPPNTUPNNPPNNPPN/PNNPPNNPPNUTPNNPPNNPPN/DNPPNNPPNNPNPPNNPPNNPD"
resistors = { T = ["out1p", "sump"], P = ["sump", "outn"], U = ["out1n", "sumn"], N = ["sumn", "outp"] }
ring_net = "vss"
order = { pairs = [["T", "U", 2], ["P", "N", 40]], rows = 4 }
images = { out1p = "out1n", sump = "sumn", outn = "outp" }
matched = [["T", "U"], ["P", "N"]]
gains = [{ name = "G2 of the p side", over = ["P"], under = ["T"], plus = 0.0, target = 20.0 },
         { name = "G2 of the n side", over = ["N"], under = ["U"], plus = 0.0, target = 20.0 }]

# Sense resistors of ia_ota_fd in two rows, both ending on cm_sense
[sense_matched]
width = 1.41
length = 6.74
pattern = "SQQSSQQSSQQSSQQSSQQSSQQSSQQSSQ/QSSQQSSQQSSQQSSQQSSQQSSQQSSQQS"
resistors = { S = ["outp", "cm_sense"], Q = ["outn", "cm_sense"] }
ring_net = "vss"
order = { pairs = [["S", "Q", 30]], rows = 2 }
images = { outp = "outn", cm_sense = "cm_sense" }
matched = [["S", "Q"]]
