* a transistor line without its body net
.subckt three_nets d g s
xin d g s sky130_fd_pr__nfet_g5v0d10v5 w={{ input_pair.w }} l={{ input_pair.l }} m={{ input_pair.units }}
.ends three_nets
