* a ladder with two segments in a loop that meets no port
.subckt looped a b vss
X0 a b vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74
X1 n1 n2 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74
X2 n2 n1 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74
.ends
