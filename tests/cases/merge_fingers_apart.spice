* fingers that share drain and source but differ in l, gate or body
.subckt apart vss a b g h
X0 a g vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=2.6 as=0.6 ps=2.6 w=2 l=8
X1 a g vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=2.6 as=0.6 ps=2.6 w=2 l=4
X2 a h vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=2.6 as=0.6 ps=2.6 w=2 l=8
X3 a g vss b sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=2.6 as=0.6 ps=2.6 w=2 l=8
X4 b g vss vss sky130_fd_pr__nfet_g5v0d10v5
+ ad=0.6 pd=2.6 as=0.6 ps=2.6 w=2 l=8
X5 vss g a vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.6 pd=2.6 as=0.6 ps=2.6 w=2 l=8
Cw0 a b 2e-15
.ends apart
