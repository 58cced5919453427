* test pair
.subckt pair da db g s vss
xa da g s vss sky130_fd_pr__nfet_g5v0d10v5 w={{ pair.w }} l={{ pair.l }} m={{ pair.units }}
xb db g s vss sky130_fd_pr__nfet_g5v0d10v5 w={{ pair.w }} l={{ pair.l }} m={{ pair.units }}
.ends
