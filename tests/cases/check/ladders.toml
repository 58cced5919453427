# Ladders that the check's tests draw with the library. Each letter is one
# segment: P and N are the two sides, G the centre resistor between them, and
# T and U a second pair in the same ladder. A slash starts the next row down.

[base]
width = 1.41
length = 1.0
ring_net = "vss"
resistors.P = ["out1p", "fbp"]
resistors.N = ["out1n", "fbn"]
resistors.G = ["fbp", "fbn"]

# Each row reads backwards as itself with P and N exchanged, and the second row
# is the first with P and N exchanged, so both sides and G share one centroid
[mirror]
pattern = "PNPNGPNPN/NPNPGNPNP"

# The same without the dummies at the ends of the rows
[bare]
pattern = "PNPNGPNPN/NPNPGNPNP"
dummies = false

# Each row is a palindrome, so the sides share a centroid but no row is its own
# image with P and N exchanged
[palindrome]
pattern = "PNNPGPNNP/NPPNGNPPN"

# The sides share a centroid, but G lies at the right end of both rows
[centre_aside]
pattern = "PNPNPNPNG/NPNPNPNPG"

# Stage 1 of the first ia_amp (commit eabf8e0): all of R_F of side P in the
# top row and all of R_F of side N in the bottom row
[stacked]
pattern = "PPPPPPPPPGPPPPPPPPPP/NNNNNNNNNNGNNNNNNNNN"

# Stage 2 of the first ia_amp: R3 (T and U) and R4 (P and N) in four rows,
# whose tracks set three different pitches
[four_rows]
pattern = "PPPPPPPPPPTNNNNNNNNNN/NNNNNNNNNNUPPPPPPPPPP/PPPPPPPPPPUNNNNNNNNNN/NNNNNNNNNNTPPPPPPPPPP"
resistors.P = ["sump", "outn"]
resistors.N = ["sumn", "outp"]
resistors.T = ["out1p", "sump"]
resistors.U = ["out1n", "sumn"]
