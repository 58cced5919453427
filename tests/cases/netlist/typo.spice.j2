* test pair with a misspelt size
.subckt pair da db g s vss
xa da g s vss sky130_fd_pr__nfet_g5v0d10v5 w={{ pair.width }} l={{ pair.l }}
.ends
