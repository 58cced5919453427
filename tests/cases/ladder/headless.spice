* a ladder netlist without its subcircuit line
X0 a n1 vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74
X1 n1 b vss sky130_fd_pr__res_xhigh_po_1p41 l=6.74
