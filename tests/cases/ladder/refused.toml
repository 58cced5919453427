# Inputs that the ladder must refuse. Each case changes the base ladder and
# gives the start of its error, which names the parameter.

[base]
width = 1.41
length = 2.0
pattern = "AABB"
resistors = { A = ["x", "y"], B = ["y", "z"] }
ring_net = "vss"

[[refused]]
case = "width just under the kit's 1.41 um"
set = { width = 1.40 }
error = "width: width 1.4 um is none of the kit's res_xhigh_po widths (0.35, 0.69, 1.41, 2.85, 5.73 um)"

[[refused]]
case = "width just over the kit's 1.41 um"
set = { width = 1.42 }
error = "width: width 1.42 um is none of the kit's res_xhigh_po widths"

[[refused]]
case = "width just over the kit's widest"
set = { width = 5.74 }
error = "width: width 5.74 um is none of the kit's res_xhigh_po widths"

[[refused]]
case = "zero width"
set = { width = 0.0 }
error = "width: width must be above zero"

[[refused]]
case = "width as text"
set = { width = "1.41" }
error = "width: width must be a number"

[[refused]]
case = "width NaN"
set = { width = nan }
error = "width: width must be a finite number"

[[refused]]
case = "width off the grid"
set = { width = 1.415 }
error = "width: width of 1.415 um is not a multiple of 0.01 um"

[[refused]]
case = "length just under the least"
set = { length = 0.50 }
error = "length: length 0.5 um is below the minimum of 0.51 um"

[[refused]]
case = "length off the grid"
set = { length = 2.005 }
error = "length: length of 2.005 um is not a multiple of 0.01 um"

[[refused]]
case = "negative length"
set = { length = -2.0 }
error = "length: length must be above zero"

[[refused]]
case = "infinite length"
set = { length = inf }
error = "length: length must be a finite number"

[[refused]]
case = "empty pattern"
set = { pattern = "" }
error = "pattern: '' must be a string of segment letters"

[[refused]]
case = "pattern as a list"
set = { pattern = ["A", "A", "B", "B"] }
error = "pattern: ['A', 'A', 'B', 'B'] must be a string of segment letters"

[[refused]]
case = "empty row"
set = { pattern = "AB//AB" }
error = "pattern: 'AB//AB' has an empty row"

[[refused]]
case = "ragged rows"
set = { pattern = "AAB/B" }
error = "pattern: the rows of 'AAB/B' differ in length"

[[refused]]
case = "lower-case letter"
set = { pattern = "AAbB" }
error = "pattern: 'AAbB' holds b, which are no segment letters"

[[refused]]
case = "dummies only"
set = { pattern = "DD/DD" }
error = "pattern: 'DD/DD' has no active segment"

[[refused]]
case = "letter without an entry"
set = { pattern = "AABC" }
error = "resistors: the table has no entry for C"

[[refused]]
case = "entry without a letter"
set = { resistors = { A = ["x", "y"], B = ["y", "z"], C = ["z", "w"] } }
error = "resistors: entries C are not in the pattern"

[[refused]]
case = "dummy letter as an entry"
set = { pattern = "AABB", resistors = { A = ["x", "y"], B = ["y", "z"], D = ["z", "w"] } }
error = "resistors: key 'D' must be one capital letter other than D"

[[refused]]
case = "lower-case entry"
set = { resistors = { A = ["x", "y"], b = ["y", "z"] } }
error = "resistors: key 'b' must be one capital letter other than D"

[[refused]]
case = "both ends on one net"
set = { resistors = { A = ["x", "y"], B = ["y", "y"] } }
error = "resistors: both ends of B are on y"

[[refused]]
case = "one end only"
set = { resistors = { A = ["x", "y"], B = ["y"] } }
error = "resistors: B needs its first and last net, not ['y']"

[[refused]]
case = "three ends"
set = { resistors = { A = ["x", "y"], B = ["y", "z", "w"] } }
error = "resistors: B needs its first and last net"

[[refused]]
case = "net that a label cannot hold"
set = { resistors = { A = ["x", "y z"], B = ["y z", "w"] } }
error = "resistors: net name 'y z' has characters that a label cannot hold"

[[refused]]
case = "empty table"
set = { resistors = {} }
error = "resistors: the table must map segment letters to their first and last nets"

[[refused]]
case = "ring net that a label cannot hold"
set = { ring_net = "v ss" }
error = "ring_net: net name 'v ss' has characters that a label cannot hold"

[[refused]]
case = "ring net as a number"
set = { ring_net = 0 }
error = "ring_net: net name 0 has characters that a label cannot hold"

[[refused]]
case = "dummies as text"
set = { dummies = "yes" }
error = "dummies: 'yes' must be true or false"
