* a device line without its width
.subckt missing_width d g s vss
xin d g s vss sky130_fd_pr__nfet_g5v0d10v5 l={{ input_pair.l }} m={{ input_pair.units }}
.ends missing_width
