* a 1.41 um res_xhigh_po segment given another width
.subckt resistor_width a b vss
xr_1 a b vss sky130_fd_pr__res_xhigh_po_1p41 w=2.85 l=4
.ends resistor_width
