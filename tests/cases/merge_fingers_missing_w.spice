* a finger without its width
.subckt broken a g vss
X0 a g vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=2.6 as=0.6 ps=2.6 w=2 l=8
X1 a g vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=2.6 as=0.6 ps=2.6 l=8
.ends broken
