# Ladder groups that draw_groups must refuse, each with the text its error must hold.
# Each case lists its devices as name = [first net, second net, body], all
# res_xhigh_po segments 1.41 um wide and 4 um long unless lengths or kinds
# says otherwise, and the group table, whose faulty group comes first.

[[refused]]
case = "broken chain"
segments = { rf_1 = ["out", "a", "vss"], rf_2 = ["b", "fb", "vss"] }
groups = { ladder = { ladder = { R = "rf" }, pattern = "RR", dummies = true } }
error = "group ladder: rf_1 ends on a and rf_2 starts on b, so rf is no series chain"

[[refused]]
case = "chain broken in its last link"
segments = { rf_1 = ["out", "a", "vss"], rf_2 = ["a", "c", "vss"], rf_3 = ["b", "fb", "vss"] }
groups = { ladder = { ladder = { R = "rf" }, pattern = "RRR", dummies = true } }
error = "group ladder: rf_2 ends on c and rf_3 starts on b, so rf is no series chain"

[[refused]]
case = "segment missing from the middle"
segments = { rf_1 = ["out", "a", "vss"], rf_3 = ["a", "fb", "vss"] }
groups = { ladder = { ladder = { R = "rf" }, pattern = "RR", dummies = true } }
error = "group ladder: rf runs to rf_3 but has no rf_2"

[[refused]]
case = "first segment missing"
segments = { rf_2 = ["out", "a", "vss"], rf_3 = ["a", "fb", "vss"] }
groups = { ladder = { ladder = { R = "rf" }, pattern = "RR", dummies = true } }
error = "group ladder: rf runs to rf_3 but has no rf_1"

[[refused]]
case = "resistor without segments"
segments = { rf_1 = ["out", "fb", "vss"] }
groups = { ladder = { ladder = { R = "rf", G = "rg" }, pattern = "RG", dummies = true } }
error = "group ladder: the schematic has no segment rg_1"

[[refused]]
case = "one segment more than the pattern"
segments = { rf_1 = ["out", "a", "vss"], rf_2 = ["a", "b", "vss"], rf_3 = ["b", "fb", "vss"] }
groups = { ladder = { ladder = { R = "rf" }, pattern = "RR", dummies = true } }
error = "group ladder: the pattern holds 2 units of rf (R), the schematic 3 segments"

[[refused]]
case = "one segment fewer than the pattern"
segments = { rf_1 = ["out", "a", "vss"], rf_2 = ["a", "fb", "vss"] }
groups = { ladder = { ladder = { R = "rf" }, pattern = "RRR", dummies = true } }
error = "group ladder: the pattern holds 3 units of rf (R), the schematic 2 segments"

[[refused]]
case = "segment in two ladders"
segments = { rf_1 = ["out", "a", "vss"], rf_2 = ["a", "fb", "vss"] }
groups = { ladder = { ladder = { R = "rf" }, pattern = "RR", dummies = true }, second = { ladder = { S = "rf" }, pattern = "SS", dummies = true } }
error = "device rf_1 is in groups ladder and second"

[[refused]]
case = "segment in a ladder and a capacitor group"
segments = { rf_1 = ["out", "a", "vss"], rf_2 = ["a", "fb", "vss"] }
groups = { ladder = { ladder = { R = "rf" }, pattern = "RR", dummies = true }, plate = { capacitor = "rf_2" } }
error = "device rf_2 is in groups ladder and plate"

[[refused]]
case = "segments of two lengths"
segments = { rf_1 = ["out", "a", "vss"], rf_2 = ["a", "fb", "vss"] }
lengths = { rf_2 = 6.0 }
groups = { ladder = { ladder = { R = "rf" }, pattern = "RR", dummies = true } }
error = "group ladder: its segments differ in size (1.41 x 4, 1.41 x 6 um)"

[[refused]]
case = "two resistors of two lengths"
segments = { rf_1 = ["out", "fb", "vss"], rg_1 = ["fb", "fn", "vss"] }
lengths = { rf_1 = 6.0 }
groups = { ladder = { ladder = { R = "rf", G = "rg" }, pattern = "RG", dummies = true } }
error = "group ladder: its segments differ in size (1.41 x 4, 1.41 x 6 um)"

[[refused]]
case = "body on vdd"
segments = { rf_1 = ["out", "a", "vss"], rf_2 = ["a", "fb", "vdd"] }
groups = { ladder = { ladder = { R = "rf" }, pattern = "RR", dummies = true } }
error = "group ladder: the body of rf_2 must be vss, not vdd"

[[refused]]
case = "inner node tapped by another device"
segments = { rf_1 = ["out", "a", "vss"], rf_2 = ["a", "fb", "vss"], rg_1 = ["a", "fn", "vss"] }
groups = { ladder = { ladder = { R = "rf", G = "rg" }, pattern = "RRG", dummies = true } }
error = "group ladder: node a between rf_1 and rf_2 also meets rg_1, and a ladder brings out only the ends of rf"

[[refused]]
case = "transistor named as a segment"
segments = { rf_1 = ["out", "a", "vss"], rf_2 = ["a", "fb", "vss"] }
kinds = { rf_2 = "nfet" }
groups = { ladder = { ladder = { R = "rf" }, pattern = "RR", dummies = true } }
error = "group ladder: rf_2 is a nfet, and a ladder draws xhigh_po segments"

[[refused]]
case = "pattern that is no string"
segments = { rf_1 = ["out", "fb", "vss"] }
groups = { ladder = { ladder = { R = "rf" }, pattern = ["R"], dummies = true } }
error = "group ladder: the pattern ['R'] must be a string of segment letters"

[[refused]]
case = "ladder of no resistor"
segments = { rf_1 = ["out", "fb", "vss"] }
groups = { ladder = { ladder = {}, pattern = "R", dummies = true } }
error = "group ladder: the ladder names no resistor"
