* looped places an instance of itself
.subckt looped a b
xinner a b looped
xcap a b sky130_fd_pr__cap_mim_m3_1 w={{ cap.w }} l={{ cap.l }}
.ends looped
