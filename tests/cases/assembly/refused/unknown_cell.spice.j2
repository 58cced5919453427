* an instance of a cell that has no folder
.subckt unknown_cell inp out vdd vss
xstage inp out vdd vss no_such_cell
.ends unknown_cell
