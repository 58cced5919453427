# Inputs that unit_current_array must refuse, each a change to the small case
# of arrays.toml (sizes replaces parameters, remove drops them) with the words
# that its error must contain

# Parameters missing or unknown

[[case]]
case = "no units"
remove = ["units"]
error = "missing unit current array parameters: units"

[[case]]
case = "no rows"
remove = ["rows"]
error = "missing unit current array parameters: rows"

[[case]]
case = "no device"
remove = ["device"]
error = "missing unit current array parameters: device"

[[case]]
case = "no unit width"
remove = ["w"]
error = "missing unit current array parameters: w"

[[case]]
case = "no unit length"
remove = ["l"]
error = "missing unit current array parameters: l"

[[case]]
case = "no cascode width"
remove = ["cascode_w"]
error = "missing unit current array parameters: cascode_w"

[[case]]
case = "no cascode length"
remove = ["cascode_l"]
error = "missing unit current array parameters: cascode_l"

[[case]]
case = "no net table"
remove = ["nets"]
error = "missing unit current array parameters: nets"

[[case]]
case = "no cascode net table"
remove = ["cascode_nets"]
error = "missing unit current array parameters: cascode_nets"

[[case]]
case = "no ring net"
remove = ["ring_net"]
error = "missing unit current array parameters: ring_net"

[[case]]
case = "a pattern, which the array computes itself"
sizes = { pattern = "ABCR" }
error = "unknown unit current array parameters: pattern"

[[case]]
case = "pairs"
sizes = { pairs = [["A", "B"]] }
error = "unknown unit current array parameters: pairs"

# The unit table

[[case]]
case = "units as text"
sizes = { units = "ABBCCCCRR" }
error = "units: the unit table must map unit letters to their unit counts"

[[case]]
case = "empty unit table"
sizes = { units = {} }
error = "units: the unit table must map unit letters to their unit counts"

[[case]]
case = "dummy letter as a unit"
sizes = { units = { A = 1, B = 2, C = 4, D = 2 } }
error = "units: key 'D' must be one capital letter other than D"

[[case]]
case = "small letter"
sizes = { units = { a = 1, B = 2, C = 4, R = 2 } }
error = "units: key 'a' must be one capital letter other than D"

[[case]]
case = "count of zero"
sizes = { units = { A = 1, B = 0, C = 4, R = 2 } }
error = "units: the count of B must be a whole number of 1 or more, not 0"

[[case]]
case = "fractional count"
sizes = { units = { A = 1, B = 2.0, C = 4, R = 2 } }
error = "units: the count of B must be a whole number of 1 or more, not 2.0"

[[case]]
case = "count NaN"
sizes = { units = { A = 1, B = nan, C = 4, R = 2 } }
error = "units: the count of B must be a whole number of 1 or more, not nan"

[[case]]
case = "count infinite"
sizes = { units = { A = 1, B = inf, C = 4, R = 2 } }
error = "units: the count of B must be a whole number of 1 or more, not inf"

[[case]]
case = "count true"
sizes = { units = { A = 1, B = true, C = 4, R = 2 } }
error = "units: the count of B must be a whole number of 1 or more, not True"

[[case]]
case = "count as text"
sizes = { units = { A = 1, B = "2", C = 4, R = 2 } }
error = "units: the count of B must be a whole number of 1 or more, not '2'"

[[case]]
case = "one unit past the unit limit"
sizes = { units = { A = 1, B = 2, C = 4, R = 250 } }
error = "units: unit count must be at most 256, not 257"

# Unit sets that no half-turn symmetric array holds

[[case]]
case = "two odd counts"
sizes = { units = { A = 1, B = 3, C = 4, R = 2 } }
error = "units: A, B have odd counts, and a half-turn symmetric array holds one odd count at most"

[[case]]
case = "odd count beside one dummy"
sizes = { rows = 2 }
error = "rows: 2 rows of 5 leave 1 dummy beside the centre unit of A, so no half turn maps the array onto itself; 1 or 3 rows would place it"

[[case]]
case = "odd count beside three dummies"
sizes = { rows = 4 }
error = "rows: 4 rows of 3 leave 3 dummies beside the centre unit of A, so no half turn maps the array onto itself; 1 or 3 rows would place it"

[[case]]
case = "trim DAC in nine rows"
sizes = { rows = 9, units = { A = 1, B = 2, C = 4, E = 8, F = 16, G = 32, P = 32, R = 8 } }
error = "rows: 9 rows of 12 leave 5 dummies beside the centre unit of A, so no half turn maps the array onto itself; 5 or 7 rows would place it"

# Rows

[[case]]
case = "more rows than units"
sizes = { rows = 10 }
error = "rows: 10 rows need 10 units or more, and units holds 9"

[[case]]
case = "no rows at all"
sizes = { rows = 0 }
error = "rows: 0 must be a whole number of 1 or more"

[[case]]
case = "fractional rows"
sizes = { rows = 3.0 }
error = "rows: 3.0 must be a whole number of 1 or more"

[[case]]
case = "rows NaN"
sizes = { rows = nan }
error = "rows: nan must be a whole number of 1 or more"

[[case]]
case = "rows true"
sizes = { rows = true }
error = "rows: True must be a whole number of 1 or more"

# Sizes, nets and rails, checked as cascode_mirror checks them

[[case]]
case = "capacitor as the device"
sizes = { device = "mim" }
error = "device: 'mim' is no transistor"

[[case]]
case = "unit width NaN"
sizes = { w = nan }
error = "w: width must be a finite number, not nan"

[[case]]
case = "unit length infinite"
sizes = { l = inf }
error = "l: length must be a finite number, not inf"

[[case]]
case = "cascode width true"
sizes = { cascode_w = true }
error = "cascode_w: width must be a number, not True"

[[case]]
case = "cascode length NaN"
sizes = { cascode_l = nan }
error = "cascode_l: length must be a finite number, not nan"

[[case]]
case = "net table short of the reference"
sizes = { nets = { A = { d = "mid0", g = "pbias", s = "vdd" }, B = { d = "mid1", g = "pbias", s = "vdd" }, C = { d = "mid2", g = "pbias", s = "vdd" } } }
error = "nets: the net table has units ABC and units holds ABCR"

[[case]]
case = "cascode net table with a letter of no unit"
sizes = { cascode_nets = { A = { d = "bit0", g = "pcasc", s = "mid0" }, B = { d = "bit1", g = "pcasc", s = "mid1" }, C = { d = "bit2", g = "pcasc", s = "mid2" }, R = { d = "pbias", g = "pcasc", s = "mid_ref" }, E = { d = "bit3", g = "pcasc", s = "mid3" } } }
error = "cascode_nets: the net table has units ABCER and units holds ABCR"

[[case]]
case = "cascode net table as text"
sizes = { cascode_nets = "A B C R" }
error = "cascode_nets: the net table must map the unit letters to their d, g and s nets"

[[case]]
case = "cascode source off its unit's drain"
sizes = { cascode_nets = { A = { d = "bit0", g = "pcasc", s = "mid1" }, B = { d = "bit1", g = "pcasc", s = "mid1" }, C = { d = "bit2", g = "pcasc", s = "mid2" }, R = { d = "pbias", g = "pcasc", s = "mid_ref" } } }
error = "cascode_nets: the cascode source of A is mid1, not its mirror drain mid0"

[[case]]
case = "unit without a gate"
sizes = { nets = { A = { d = "mid0", s = "vdd" }, B = { d = "mid1", g = "pbias", s = "vdd" }, C = { d = "mid2", g = "pbias", s = "vdd" }, R = { d = "mid_ref", g = "pbias", s = "vdd" } } }
error = "nets: unit A needs exactly the nets d, g and s"

[[case]]
case = "ring net with a space"
sizes = { ring_net = "v dd" }
error = "ring_net: net name 'v dd' has characters that a label cannot hold"

[[case]]
case = "rails NaN wide"
sizes = { rail_width = nan }
error = "rail_width: nan must be at least 0.37 um"

[[case]]
case = "rails true"
sizes = { rail_width = true }
error = "rail_width: True must be at least 0.37 um"

[[case]]
case = "rows that hold only dummies"
sizes = { rows = 6, units = { A = 2, B = 2, C = 2, R = 2 } }
error = "rows: 6 rows of 2 leave 4 dummies, which fill the top and bottom rows; 4 or 5 rows would place it"
