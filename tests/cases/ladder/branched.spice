* a ladder whose inner node meets three segments
.subckt branched a b vss
X0 a n1 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74
X1 n1 b vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74
X2 n1 b vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74
.ends
