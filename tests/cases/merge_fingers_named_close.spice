* schematic of the extracted stage, with one width within 1 %
.subckt stage avss a b g out
Xsink out g avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2
Xwide a g avss avss sky130_fd_pr__nfet_g5v0d10v5 w=4.03 l=2 ad=1.19 as=1.19 pd=8.8 ps=8.8
Xb1 b g avss avss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=2 ad=1.74 as=1.74 pd=13.2 ps=13.2
Xb2 b g avss avss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 nf=2 ad=1.74 as=1.74 pd=13.2 ps=13.2
Xr1 b a avss sky130_fd_pr__res_high_po w=2.85 l=52
.ends stage
