* schematic of the apart case, naming the device written over two lines
.subckt apart vss a b g h
Xsplit b g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
.ends apart
