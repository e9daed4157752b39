* extracted stage with fingers, a resistor and names of the extractor's own
.subckt stage avss a b g out
X0 out g avss avss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.6 as=0.58 ps=4.6 w=2 l=8
X1 avss g out avss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.6 as=0.58 ps=4.6 w=2 l=8
X2 a g avss avss sky130_fd_pr__nfet_g5v0d10v5 ad=1.16 pd=8.6 as=1.16 ps=8.6 w=4 l=2
X3 b g avss avss sky130_fd_pr__nfet_g5v0d10v5 ad=0.87 pd=6.6 as=0.87 ps=6.6 w=3 l=2
X4 b g avss avss sky130_fd_pr__nfet_g5v0d10v5 ad=0.87 pd=6.6 as=0.87 ps=6.6 w=3 l=2
X5 a b avss sky130_fd_pr__res_high_po_2p85 l=52
Cw0 out g 1e-15
Cw1 a b 5e-16
.ends stage
