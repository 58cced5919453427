# Inputs of matched_pattern. Each case gives the width of the narrowest rows that
# can hold its segments with a common centroid; refused inputs give the start of
# their error, which names the parameter.

[[case]]
name = "stage1_rows2"
pairs = [["P", "N", 19]]
rows = 2
centre = ["G", 2]
width = 21

[[case]]
name = "stage1_rows4"
pairs = [["P", "N", 19]]
rows = 4
centre = ["G", 2]
width = 11

[[case]]
name = "stage2_rows2"
pairs = [["T", "U", 2], ["P", "N", 40]]
rows = 2
width = 42

[[case]]
name = "stage2_rows4"
pairs = [["T", "U", 2], ["P", "N", 40]]
rows = 4
width = 22

[[case]]
name = "sense_rows2"
pairs = [["S", "Q", 30]]
rows = 2
width = 30

[[case]]
name = "sense_rows4"
pairs = [["S", "Q", 30]]
rows = 4
width = 16

[[case]]
name = "three_in_one_row"
pairs = [["A", "B", 3]]
rows = 1
width = 7

[[case]]
name = "centre_on_two_middle_columns"
pairs = [["A", "B", 6]]
rows = 2
centre = ["C", 4]
width = 8

[[refused]]
case = "no rows"
set = { rows = 0 }
error = "rows: 0 must be a whole number of 1 or more"

[[refused]]
case = "rows as text"
set = { rows = "2" }
error = "rows: '2' must be a whole number of 1 or more"

[[refused]]
case = "more rows than segments"
set = { pairs = [["T", "U", 2]], rows = 3 }
error = "rows: 3 rows leave a row without a matched segment"

[[refused]]
case = "letter twice among the pairs"
set = { pairs = [["P", "N", 19], ["P", "Q", 2]] }
error = "pairs: letter P is used twice"

[[refused]]
case = "centre letter of a pair"
set = { centre = ["N", 2] }
error = "centre: letter N is used twice"

[[refused]]
case = "dummy letter in a pair"
set = { pairs = [["D", "N", 19]] }
error = "pairs: D marks a dummy and cannot name a resistor"

[[refused]]
case = "dummy letter as the centre"
set = { centre = ["D", 2] }
error = "centre: D marks a dummy and cannot name a resistor"

[[refused]]
case = "lower-case letter"
set = { pairs = [["p", "N", 19]] }
error = "pairs: 'p' must be one capital letter"

[[refused]]
case = "centre past the middle columns"
set = { centre = ["G", 5] }
error = "centre: 5 segments of G need more middle columns than 2 rows have"

[[refused]]
case = "odd centre past one middle column a row"
set = { pairs = [["P", "N", 20]], centre = ["G", 3] }
error = "centre: 3 segments of G need the two middle columns of an even width, and 3 is odd"

[[refused]]
case = "even centre past one middle column a row beside an odd pair"
set = { centre = ["G", 4] }
error = "centre: 4 segments of G need the two middle columns of an even width, and P/N have an odd count"

[[refused]]
case = "one segment each"
set = { pairs = [["P", "N", 1]] }
error = "pairs: P/N of one segment each cannot have its centroid on the axis"

[[refused]]
case = "no segment"
set = { pairs = [["P", "N", 0]] }
error = "pairs: segment count 0 must be a whole number of 1 or more"

[[refused]]
case = "pair without a count"
set = { pairs = [["P", "N"]] }
error = "pairs: ['P', 'N'] must be (letter of side p, letter of side n, segments each)"

[[refused]]
case = "no pairs"
set = { pairs = [] }
error = "pairs: give at least one (letter of side p, letter of side n, segments each)"

[[refused]]
case = "centre without a count"
set = { centre = ["G"] }
error = "centre: ['G'] must be (letter, segments)"

[[refused]]
case = "one segment past the unit limit"
set = { pairs = [["P", "N", 127]], rows = 3, centre = ["G", 3] }
error = "pairs: unit count must be at most 256, not 257"

[[refused]]
case = "two segments in one row"
set = { pairs = [["A", "B", 2]], rows = 1, centre = ["G", 1] }
error = "pairs: A/B of 2 cannot be placed in 1 row with a common centroid"
