* a res_xhigh_po segment without its body net
.subckt resistor_two_nets a b
xr_1 a b sky130_fd_pr__res_xhigh_po_1p41 l=4
.ends resistor_two_nets
