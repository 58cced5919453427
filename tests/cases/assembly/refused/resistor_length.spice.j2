* a res_xhigh_po segment without its length
.subckt resistor_length a b vss
xr_1 a b vss sky130_fd_pr__res_xhigh_po_1p41 mult=1
.ends resistor_length
