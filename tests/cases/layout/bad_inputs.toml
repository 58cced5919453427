# Inputs that the primitives must refuse, each with the words its error must contain

[[pair]]
case = "zero width"
sizes = { w = 0.0 }
error = "w: width must be above zero"

[[pair]]
case = "negative width"
sizes = { w = -2.0 }
error = "w: width must be above zero"

[[pair]]
case = "width just under the minimum"
sizes = { w = 0.41 }
error = "w: width 0.41 um is below the minimum of 0.42"

[[pair]]
case = "width NaN"
sizes = { w = nan }
error = "w: width must be a finite number"

[[pair]]
case = "width infinite"
sizes = { w = inf }
error = "w: width must be a finite number"

[[pair]]
case = "width as text"
sizes = { w = "2" }
error = "w: width must be a number"

[[pair]]
case = "width off the grid"
sizes = { w = 2.005 }
error = "w: width of 2.005 um is not a multiple of 0.01"

[[pair]]
case = "zero length"
sizes = { l = 0.0 }
error = "l: length must be above zero"

[[pair]]
case = "negative length"
sizes = { l = -1.0 }
error = "l: length must be above zero"

[[pair]]
case = "length just under the minimum"
sizes = { l = 0.49 }
error = "l: length 0.49 um is below the minimum of 0.5"

[[pair]]
case = "length NaN"
sizes = { l = nan }
error = "l: length must be a finite number"

[[pair]]
case = "length infinite"
sizes = { l = -inf }
error = "l: length must be a finite number"

[[pair]]
case = "zero fingers"
sizes = { fingers = 0 }
error = "fingers: unit count must be at least 1"

[[pair]]
case = "negative fingers"
sizes = { fingers = -2 }
error = "fingers: unit count must be at least 1"

[[pair]]
case = "fractional fingers"
sizes = { fingers = 2.5 }
error = "fingers: unit count must be a whole number"

[[pair]]
case = "fingers just past the unit limit"
sizes = { fingers = 257 }
error = "fingers: unit count must be at most 256"

[[pair]]
case = "both sides past the unit limit"
sizes = { fingers = 130 }
error = "pattern: unit count must be at most 256"

[[pair]]
case = "odd fingers in one row"
sizes = { fingers = 3, order = "ABBA" }
error = "fingers: 3 fingers a side cannot be split into ABBA"

[[pair]]
case = "odd fingers in two rows"
sizes = { fingers = 1, order = "ABAB/BABA" }
error = "fingers: 1 fingers a side cannot be split into ABAB/BABA"

[[pair]]
case = "unknown order"
sizes = { order = "AABB" }
error = "order: unknown order"

[[pair]]
case = "unknown device"
sizes = { device = "nfet_01v8" }
error = "device: unknown device kind"

[[pair]]
case = "capacitor as a pair"
sizes = { device = "mim" }
error = "device: 'mim' is no transistor"

[[pair]]
case = "net name that a label cannot hold"
sizes = { drain_a = "D A" }
error = "drain_a: net name"

[[pair]]
case = "ring net that a label cannot hold"
sizes = { ring_net = "VSS;" }
error = "ring_net: net name"

[[pair]]
case = "rail narrower than a via"
sizes = { rail_width = 0.36 }
error = "rail_width: 0.36 must be at least 0.37"

[[pair]]
case = "rail width infinite"
sizes = { rail_width = inf }
error = "rail_width: inf must be at least 0.37"

[[pair]]
case = "unknown parameter"
sizes = { width = 2.0 }
error = "unknown pair parameters: width"

[[ring]]
case = "unknown ring kind"
sizes = { kind = "dtap" }
error = "kind: unknown ring kind"

[[ring]]
case = "negative clearance"
sizes = { clearance = -0.1 }
error = "clearance: ring clearance must not be negative"

[[ring]]
case = "zero width"
sizes = { width = 0.0 }
error = "width: the content width must be a finite size above zero"

[[ring]]
case = "height NaN"
sizes = { height = nan }
error = "height: the content height must be a finite size above zero"

[[ring]]
case = "height infinite"
sizes = { height = inf }
error = "height: the content height must be a finite size above zero"

[[ring]]
case = "width off the grid"
sizes = { width = 4.001 }
error = "width: 4.001 um is off the 0.005 um grid"

[[ring]]
case = "strap outside the content"
sizes = { straps = [3.5] }
error = "straps: a strap at 3.5 um does not fit"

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
case = "MIM just under its smallest side"
kind = "mim"
w = 1.99
l = 10.0
fingers = 1
error = "outside 2 um to 30 um"

[[device]]
case = "MIM just over its largest side"
kind = "mim"
w = 10.0
l = 30.01
fingers = 1
error = "outside 2 um to 30 um"

[[row]]
case = "empty pattern"
sizes = { pattern = "" }
error = "pattern: '' must be a string of unit letters"

[[row]]
case = "empty row"
sizes = { pattern = "ABBA//ABBA" }
error = "pattern: 'ABBA//ABBA' has an empty row"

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
error = "pattern: 'DD/DD' has no active unit"

[[row]]
case = "units just past the limit"
sizes = { pattern = "AAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAAA", nets = { A = { d = "X", g = "G", s = "S" } } }
error = "pattern: unit count must be at most 256"

[[row]]
case = "letter without nets"
sizes = { pattern = "ABEBA/BACAB" }
error = "nets: the net table has no entry for E"

[[row]]
case = "net table entry not in the pattern"
sizes = { pattern = "AA/AA", nets = { A = { d = "X", g = "G", s = "S" }, B = { d = "Y", g = "G", s = "S" } } }
error = "nets: entries B are not in the pattern"

[[row]]
case = "terminal missing"
sizes = { pattern = "A", nets = { A = { d = "X", g = "G" } } }
error = "nets: unit A needs exactly the nets d, g and s"

[[row]]
case = "dummy letter in the net table"
sizes = { pattern = "A", nets = { A = { d = "X", g = "G", s = "S" }, D = { d = "Y", g = "G", s = "S" } } }
error = "other than D"

[[row]]
case = "net name that a label cannot hold"
sizes = { pattern = "A", nets = { A = { d = "X;Y", g = "G", s = "S" } } }
error = "nets: net name"

[[row]]
case = "zero width"
sizes = { w = 0.0 }
error = "w: width must be above zero"

[[row]]
case = "length NaN"
sizes = { l = nan }
error = "l: length must be a finite number"

[[row]]
case = "width infinite"
sizes = { w = inf }
error = "w: width must be a finite number"

[[row]]
case = "unknown device"
sizes = { device = "nokit_nfet" }
error = "device: unknown device kind"

[[row]]
case = "dummies not a truth value"
sizes = { dummies = "yes" }
error = "dummies: 'yes' must be true or false"

[[row]]
case = "pair of a letter not in the table"
sizes = { pairs = [["A", "Z"]] }
error = "pairs: ['A', 'Z'] must be two different letters"

[[row]]
case = "pair of one letter with itself"
sizes = { pairs = [["A", "A"]] }
error = "pairs: ['A', 'A'] must be two different letters"

[[row]]
case = "rail narrower than a via"
sizes = { rail_width = 0.2 }
error = "rail_width: 0.2 must be at least 0.37"

[[row]]
case = "one row too tall for its ring's taps"
sizes = { w = 30.0, pattern = "AB", nets = { A = { d = "X", g = "G", s = "S" }, B = { d = "Y", g = "G", s = "S" } } }
error = "pattern: one row of 30 um units is too tall"
# The unit's height is known only once Magic has generated it
generates_unit = true

[[row]]
case = "unknown parameter"
sizes = { fingers = 2 }
error = "unknown row parameters: fingers"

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
