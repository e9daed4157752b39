* devices only, no wiring capacitors
.subckt stage inp inn avss
X0 inp inn avss avss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
.ends stage
