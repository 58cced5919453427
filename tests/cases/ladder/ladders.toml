# Ladders that the tests build, check and extract. The resistors of each matched
# pair must be wired as images of each other: mirrored about the middle column in
# one row, turned half round the centre in several. A ladder with gains also has
# its resistances measured in ngspice; each gain is plus + sum(over) / sum(under).

# Stage 1 in one row: R_F(p) of 19 segments, R_G of 2, R_F(n) of 19
[stage1_row]
width = 1.41
length = 6.74
pattern = "PPPPPPPPPPPPPPPPPPPGGNNNNNNNNNNNNNNNNNNN"
resistors = { P = ["out1p", "fbp"], G = ["fbp", "fbn"], N = ["fbn", "out1n"] }
ring_net = "vss"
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
