# Array groups that the assembly must refuse, each drawn from the devices of
# cells/small_dac, with the words that its error must contain

[[refused]]
case = "cascode with more units than its source"
groups.array = { array = { A = "source0", B = "source1", C = "source2", R = "source_ref" }, cascode = { A = "cascode1", B = "cascode0", C = "cascode2", R = "cascode_ref" }, rows = 3 }
error = "group array: cascode cascode1 has 2 units and source0 (A) 1"

[[refused]]
case = "cascode letter missing"
groups.array = { array = { A = "source0", B = "source1", C = "source2", R = "source_ref" }, cascode = { A = "cascode0", B = "cascode1", C = "cascode2" }, rows = 3 }
error = "group array: an array needs a cascode for each of its letters A, B, C, R"

[[refused]]
case = "no cascode table"
groups.array = { array = { A = "source0", B = "source1", C = "source2", R = "source_ref" }, rows = 3 }
error = "group array: an array needs a cascode for each of its letters A, B, C, R"

[[refused]]
case = "no rows"
groups.array = { array = { A = "source0", B = "source1", C = "source2", R = "source_ref" }, cascode = { A = "cascode0", B = "cascode1", C = "cascode2", R = "cascode_ref" } }
error = "group array: an array needs rows, its number of active rows"

[[refused]]
case = "rows that leave the centre unit beside a dummy"
groups.array = { array = { A = "source0", B = "source1", C = "source2", R = "source_ref" }, cascode = { A = "cascode0", B = "cascode1", C = "cascode2", R = "cascode_ref" }, rows = 2 }
error = "group array: rows: 2 rows of 5 leave 1 dummy beside the centre unit of A"

[[refused]]
case = "unit of another size"
groups.array = { array = { A = "source0", B = "source1", C = "source2", R = "cascode_diode" }, cascode = { A = "cascode0", B = "cascode1", C = "cascode2", R = "cascode_ref" }, rows = 3 }
error = "group array: source0, source1, source2, cascode_diode differ in kind or unit size"

[[refused]]
case = "array table as a list"
groups.array = { array = ["source0", "source1"], cascode = { A = "cascode0" }, rows = 1 }
error = "group array: an array's array and cascode tables map unit letters to devices"
