# Group tables that draw_groups must refuse, each with the text its error must hold.
# The tables of [[refused]] name devices of mixed.spice.j2 and put the faulty group
# first, so that nothing is drawn. Those of [[membership]] name devices of
# small_ota.spice.j2 and draw the groups before the fault.

[[refused]]
case = "pair sides of 2 and 4 units"
groups = { first = { pair = ["left_a", "odd"], order = "ABBA" } }
error = "group first: the two sides have 2 and 4 units"

[[refused]]
case = "pair sides of 4 and 2 units"
groups = { first = { pair = ["odd", "left_a"], order = "ABBA" } }
error = "group first: the two sides have 4 and 2 units"

[[refused]]
case = "pattern one unit short"
groups = { first = { row = { A = "left_a" }, pattern = "A", dummies = false } }
error = "group first: the pattern holds 1 units of left_a (A), the schematic 2"

[[refused]]
case = "pattern one unit over"
groups = { first = { row = { A = "left_a" }, pattern = "AAA", dummies = false } }
error = "group first: the pattern holds 3 units of left_a (A), the schematic 2"

[[refused]]
case = "second letter one unit short"
groups = { first = { row = { A = "left_a", B = "left_b" }, pattern = "ABA", dummies = true } }
error = "group first: the pattern holds 1 units of left_b (B), the schematic 2"

[[refused]]
case = "pair of an nfet and a pfet"
groups = { first = { pair = ["left_a", "p"], order = "ABBA" } }
error = "group first: its devices differ in kind or unit size"

[[refused]]
case = "row of two widths"
groups = { first = { row = { A = "left_a", B = "wide" }, pattern = "ABBA", dummies = true } }
error = "group first: its devices differ in kind or unit size"

[[refused]]
case = "pair of two lengths"
groups = { first = { pair = ["long", "left_a"], order = "ABBA" } }
error = "group first: its devices differ in kind or unit size"

[[refused]]
case = "nfet body on vdd"
groups = { first = { pair = ["left_a", "lifted"], order = "ABBA" } }
error = "group first: the body of lifted must be vss, not vdd"

[[refused]]
case = "pfet body on vss"
groups = { first = { row = { A = "p_low" }, pattern = "AA", dummies = false } }
error = "group first: the body of p_low must be vdd, not vss"

[[refused]]
case = "unknown device in a pair"
groups = { first = { pair = ["left_a", "left_c"], order = "ABBA" } }
error = "group first: the schematic has no device left_c"

[[refused]]
case = "unknown capacitor"
groups = { first = { capacitor = "miller" } }
error = "group first: the schematic has no device miller"

[[refused]]
case = "pair of three devices"
groups = { first = { pair = ["left_a", "left_b", "odd"], order = "ABBA" } }
error = "group first: a pair needs two devices, not 3"

[[membership]]
case = "device in two groups"
error = "device in_p is in groups input_pair and spare_row"

[membership.groups]
input_pair = { pair = ["in_p", "in_n"], order = "ABBA" }
spare_row = { row = { A = "in_p" }, pattern = "AA", dummies = false }
load = { row = { A = "load_p", B = "load_n" }, pattern = "AB", dummies = true }
load_cap = { capacitor = "load_cap" }

[[membership]]
case = "capacitor left out"
error = "no group draws load_cap"

[membership.groups]
input_pair = { pair = ["in_p", "in_n"], order = "ABBA" }
load = { row = { A = "load_p", B = "load_n" }, pattern = "AB", dummies = true }

[[membership]]
case = "two devices left out"
error = "no group draws load_n, load_p"

[membership.groups]
input_pair = { pair = ["in_p", "in_n"], order = "ABBA" }
load_cap = { capacitor = "load_cap" }
