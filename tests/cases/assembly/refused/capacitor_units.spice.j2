* a MIM capacitor of two units
.subckt capacitor_units top bottom
xload_cap top bottom sky130_fd_pr__cap_mim_m3_1 w={{ load_cap.w }} l={{ load_cap.l }} m=2
.ends capacitor_units
