# Totals and couplings of one pair in fF, and whether the pair passes. The
# limit between the totals is 5 % of the larger or 2 fF, whichever is larger,
# and between the couplings to one switching net 1 fF.

[share_inside]
totals = [100.0, 95.1]
passes = true

[share_past]
totals = [100.0, 94.9]
passes = false

[floor_inside]
totals = [30.0, 28.1]
passes = true

[floor_past]
totals = [30.0, 27.9]
passes = false

[coupling_inside]
totals = [100.0, 100.0]
couplings = [0.20, 1.15]
passes = true

[coupling_past]
totals = [100.0, 100.0]
couplings = [0.20, 1.25]
passes = false
