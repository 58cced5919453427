* body nets by kind
.subckt bodies d g s vdd vss
xn d g s {{ body[nmos.kind] }} sky130_fd_pr__nfet_g5v0d10v5 w={{ nmos.w }} l={{ nmos.l }} m={{ nmos.units }}
xp d g s {{ body[pmos.kind] }} sky130_fd_pr__pfet_g5v0d10v5 w={{ pmos.w }} l={{ pmos.l }} m={{ pmos.units }}
.ends
