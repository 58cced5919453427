* a device line outside any subcircuit
xin d g s vss sky130_fd_pr__nfet_g5v0d10v5 w={{ input_pair.w }} l={{ input_pair.l }} m={{ input_pair.units }}
