# Inputs that the primitives must refuse, each with the words its error must contain

[[pair]]
case = "zero width"
sizes = { w = 0.0 }
error = "width must be above zero"

[[pair]]
case = "negative width"
sizes = { w = -2.0 }
error = "width must be above zero"

[[pair]]
case = "width under the minimum"
sizes = { w = 0.3 }
error = "below the minimum of 0.42"

[[pair]]
case = "zero length"
sizes = { l = 0.0 }
error = "length must be above zero"

[[pair]]
case = "negative length"
sizes = { l = -1.0 }
error = "length must be above zero"

[[pair]]
case = "length under the minimum"
sizes = { l = 0.15 }
error = "below the minimum of 0.5"

[[pair]]
case = "zero fingers"
sizes = { fingers = 0 }
error = "finger count must be above zero"

[[pair]]
case = "negative fingers"
sizes = { fingers = -2 }
error = "finger count must be above zero"

[[pair]]
case = "fractional fingers"
sizes = { fingers = 2.5 }
error = "finger count must be a whole number"

[[pair]]
case = "odd fingers in one row"
sizes = { fingers = 3, order = "ABBA" }
error = "cannot be split into ABBA"

[[pair]]
case = "odd fingers in two rows"
sizes = { fingers = 1, order = "ABAB/BABA" }
error = "cannot be split into ABAB/BABA"

[[pair]]
case = "unknown order"
sizes = { order = "AABB" }
error = "unknown order"

[[pair]]
case = "unknown device"
sizes = { device = "nfet_01v8" }
error = "unknown transistor"

[[pair]]
case = "unknown ring kind"
sizes = { ring = "dtap" }
error = "unknown ring kind"

[[pair]]
case = "ring of the wrong kind"
sizes = { device = "nfet", ring = "ntap" }
error = "needs a ptap ring"

[[pair]]
case = "unknown parameter"
sizes = { width = 2.0 }
error = "unknown pair parameters"

[[pair]]
case = "width off the grid"
sizes = { w = 2.005 }
error = "not a multiple of 0.01"

[[ring]]
case = "unknown ring kind"
kind = "dtap"
error = "unknown ring kind"

[[ring]]
case = "negative clearance"
kind = "ptap"
clearance = -0.1
error = "must not be negative"

[[device]]
case = "unknown device"
kind = "resistor"
w = 1.0
l = 1.0
fingers = 1
error = "unknown device"

[[device]]
case = "zero width"
kind = "pfet"
w = 0.0
l = 1.0
fingers = 1
error = "width must be above zero"

[[device]]
case = "zero length"
kind = "nfet"
w = 1.0
l = 0.0
fingers = 1
error = "length must be above zero"

[[device]]
case = "zero fingers"
kind = "nfet"
w = 1.0
l = 1.0
fingers = 0
error = "finger count must be above zero"

[[device]]
case = "small MIM"
kind = "mim"
w = 1.0
l = 10.0
fingers = 1
error = "outside 2 um to 30 um"

[[row]]
case = "empty pattern"
sizes = { pattern = "" }
error = "must be a string of unit letters"

[[row]]
case = "empty row"
sizes = { pattern = "ABBA//ABBA" }
error = "has an empty row"

[[row]]
case = "rows of unequal length"
sizes = { pattern = "ABBA/AB" }
error = "differ in length"

[[row]]
case = "lower-case letter"
sizes = { pattern = "AbBA" }
error = "no unit letters"

[[row]]
case = "dummies only"
sizes = { pattern = "DD/DD", nets = { A = { d = "X", g = "G", s = "S" } } }
error = "no active unit"

[[row]]
case = "letter without nets"
sizes = { pattern = "ABCBA" }
error = "no entry for C"

[[row]]
case = "net table entry not in the pattern"
sizes = { pattern = "AA" }
error = "B are not in the pattern"

[[row]]
case = "terminal missing"
sizes = { pattern = "A", nets = { A = { d = "X", g = "G" } } }
error = "needs exactly the nets d, g and s"

[[row]]
case = "dummy letter in the net table"
sizes = { pattern = "A", nets = { A = { d = "X", g = "G", s = "S" }, D = { d = "Y", g = "G", s = "S" } } }
error = "other than D"

[[row]]
case = "net name that a label cannot hold"
sizes = { pattern = "A", nets = { A = { d = "X;Y", g = "G", s = "S" } } }
error = "net name"

[[row]]
case = "zero width"
sizes = { w = 0.0 }
error = "width must be above zero"

[[row]]
case = "ring of the wrong kind"
sizes = { device = "pfet", ring = "ptap" }
error = "needs a ntap ring"

[[row]]
case = "rail narrower than a via"
sizes = { rail_width = 0.2 }
error = "rail width"

[[row]]
case = "unknown parameter"
sizes = { fingers = 2 }
error = "unknown row parameters"

[[interleave]]
case = "no counts"
counts = {}
rows = 1
error = "needs a count"

[[interleave]]
case = "dummy letter"
counts = { D = 2 }
rows = 1
error = "other than D"

[[interleave]]
case = "zero count"
counts = { A = 0 }
rows = 1
error = "finger count must be above zero"

[[interleave]]
case = "more rows than units"
counts = { A = 2, B = 1 }
rows = 4
error = "cannot fill 4 rows"
