# Unit sets whose patterns the tests judge without Magic, besides those of arrays.toml

[[case]]
case = "one unit"
units = { A = 1 }
rows = 1

[[case]]
case = "odd count in one row"
units = { A = 3, B = 2 }
rows = 1

[[case]]
case = "centre unit alone in its row"
units = { A = 1, B = 2 }
rows = 3

[[case]]
case = "dummies at both ends"
units = { A = 2, B = 2 }
rows = 3

[[case]]
case = "one dummy at the centre"
units = { A = 4, B = 4 }
rows = 3

[[case]]
case = "bits without the pedestal"
units = { A = 1, B = 2, C = 4, E = 8, F = 16, G = 32 }
rows = 7

[[case]]
case = "trim DAC in five rows"
units = { A = 1, B = 2, C = 4, E = 8, F = 16, G = 32, P = 32, R = 8 }
rows = 5

[[case]]
case = "letters given out of order"
units = { R = 8, P = 32, G = 32, F = 16, E = 8, C = 4, B = 2, A = 1 }
rows = 7
