* a kit device that the library does not draw
.subckt undrawn_model d g s vss
xlow d g s vss sky130_fd_pr__nfet_01v8 w={{ input_pair.w }} l={{ input_pair.l }} m={{ input_pair.units }}
.ends undrawn_model
