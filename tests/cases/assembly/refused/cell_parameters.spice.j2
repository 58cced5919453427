* an instance of a project cell with a parameter
.subckt cell_parameters inp inn out tail vdd vss
xstage inp inn out tail vdd vss small_ota m=2
.ends cell_parameters
