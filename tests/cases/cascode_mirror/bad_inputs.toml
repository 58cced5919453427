# Inputs that cascode_mirror must refuse, each a change to the ota_load case
# with the words that its error must contain

[[case]]
case = "cascode table with a letter the mirror lacks"
sizes = { cascode_nets = { A = { d = "stage_p", g = "casc_bias", s = "load_p" }, B = { d = "stage_n", g = "casc_bias", s = "load_n" }, C = { d = "cm_ctrl", g = "casc_bias", s = "load_r" } } }
error = "cascode_nets: the cascode net table has units ABC and the mirror's ABR"

[[case]]
case = "cascode table short of a letter"
sizes = { cascode_nets = { A = { d = "stage_p", g = "casc_bias", s = "load_p" }, B = { d = "stage_n", g = "casc_bias", s = "load_n" } } }
error = "cascode_nets: the cascode net table has units AB and the mirror's ABR"

[[case]]
case = "cascode table as text"
sizes = { cascode_nets = "A B R" }
error = "cascode_nets: the cascode net table must map the mirror's unit letters"

[[case]]
case = "cascode source on another unit's drain"
sizes = { cascode_nets = { A = { d = "stage_p", g = "casc_bias", s = "load_p" }, B = { d = "stage_n", g = "casc_bias", s = "load_p" }, R = { d = "cm_ctrl", g = "casc_bias", s = "load_r" } } }
error = "cascode_nets: the cascode source of B is load_p, not its mirror drain load_n"

[[case]]
case = "cascode source on the rail"
sizes = { cascode_nets = { A = { d = "stage_p", g = "casc_bias", s = "load_p" }, B = { d = "stage_n", g = "casc_bias", s = "load_n" }, R = { d = "cm_ctrl", g = "casc_bias", s = "vdd" } } }
error = "cascode_nets: the cascode source of R is vdd, not its mirror drain load_r"

[[case]]
case = "cascode unit without a gate"
sizes = { cascode_nets = { A = { d = "stage_p", g = "casc_bias", s = "load_p" }, B = { d = "stage_n", s = "load_n" }, R = { d = "cm_ctrl", g = "casc_bias", s = "load_r" } } }
error = "cascode_nets: unit B needs exactly the nets d, g and s"

[[case]]
case = "pair with a letter outside the pattern"
sizes = { pairs = [["A", "C"]] }
error = "pairs: ['A', 'C'] names C, which the pattern ABR does not hold"

[[case]]
case = "pair written as one string outside the pattern"
sizes = { pairs = ["AX"] }
error = "pairs: 'AX' names X, which the pattern ABR does not hold"

[[case]]
case = "pair of one letter twice"
sizes = { pairs = [["A", "A"]] }
error = "pairs: ['A', 'A'] must be two different letters of the net table"

[[case]]
case = "pairs as a number"
sizes = { pairs = 5 }
error = "pairs: 5 must be a list of letter pairs"

[[case]]
case = "mirror width just under the minimum"
sizes = { w = 0.41 }
error = "w: width 0.41 um is below the minimum of 0.42"

[[case]]
case = "cascode width just under the minimum"
sizes = { cascode_w = 0.41 }
error = "cascode_w: width 0.41 um is below the minimum of 0.42"

[[case]]
case = "mirror length NaN"
sizes = { l = nan }
error = "l: length must be a finite number"

[[case]]
case = "cascode length just under the minimum"
sizes = { cascode_l = 0.49 }
error = "cascode_l: length 0.49 um is below the minimum of 0.5"

[[case]]
case = "cascode length as text"
sizes = { cascode_l = "1" }
error = "cascode_l: length must be a number"

[[case]]
case = "device of no kind"
sizes = { device = "nokit" }
error = "device: unknown device kind 'nokit'"

[[case]]
case = "capacitor as the device"
sizes = { device = "mim" }
error = "device: 'mim' is no transistor"

[[case]]
case = "pattern with a small letter"
sizes = { pattern = "ABrBA/BARAB" }
error = "pattern: 'ABrBA/BARAB' holds r, which are no unit letters"

[[case]]
case = "pattern rows of two lengths"
sizes = { pattern = "ABRBA/BARABA" }
error = "pattern: the rows of 'ABRBA/BARABA' differ in length"

[[case]]
case = "empty pattern"
sizes = { pattern = "" }
error = "pattern: '' must be a string of unit letters"

[[case]]
case = "pattern one unit past the unit limit"
sizes = { pattern = "ABRABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABABAB" }
error = "pattern: unit count must be at most 256, not 257"

[[case]]
case = "mirror table without the reference"
sizes = { nets = { A = { d = "load_p", g = "cm_ctrl", s = "vdd" }, B = { d = "load_n", g = "cm_ctrl", s = "vdd" } } }
error = "nets: the net table has no entry for R"

[[case]]
case = "ring net with a space"
sizes = { ring_net = "v dd" }
error = "ring_net: net name 'v dd' has characters that a label cannot hold"

[[case]]
case = "rails just under a via2 pad"
sizes = { rail_width = 0.365 }
error = "rail_width: 0.365 must be at least 0.37 um"

[[case]]
case = "dummies, which both rows always have"
sizes = { dummies = false }
error = "unknown cascode mirror parameters: dummies"
